Comparator
==========

The comparator decides which of two held detector levels is higher. The detector output
(``vin``) is tracked onto two hold capacitors through bootstrapped switches, one hold per code
under test. A bootstrapped crossbar connects the holds to the StrongARM inputs ``inp`` and
``inn``, either straight (``swap`` low) or crossed (``swap`` high). The StrongARM has an nfet
input pair and a pfet input pair, each on its own clocked tail, working into one cross-coupled
latch, so it decides correctly for any held level from 0.19 V to 1.25 V at every corner. An SR
latch keeps the decision on ``cmp`` for the rest of the cycle.

The StrongARM and its SR latch are drawn in ``xschem/strongarm.sch`` (symbol
``strongarm.sym``). The rest of the cell (holds, boot switches, crossbar, input buffers and delay
chains) is regular, and ``xschem/comparator_sch.py`` types it out as ``xschem/comparator.sch``
around one instance of the StrongARM. Sizes of the regular parts are changed in the script and
the schematic is written again.

Ports
-----

======== ========= ===============================================================
pin      direction function
======== ========= ===============================================================
vin      in        detector level, tracked onto the holds
trk1     in        tracks ``vin`` onto hold 1 while high
trk2     in        tracks ``vin`` onto hold 2 while high
swap     in        low: ``inp`` is hold 1, ``inn`` is hold 2; high: crossed
strobe   in        the StrongARM evaluates while high and resets while low
cmp      out       1 when ``inp`` is above ``inn``, held until the next strobe
vdd, vss supply    1.62 to 1.98 V
======== ========= ===============================================================

Every logic input is buffered by local kit inverters.

Operation
---------

With ``swap`` low, ``cmp`` = 1 means hold 1 is above hold 2. With ``swap`` high it means hold 2
is above hold 1. ``cmp`` is a full logic level within 4 ns of ``strobe`` rising and stays there
until the next strobe, because the SR latch holds it while the StrongARM resets.

``trk`` and ``strobe`` change on the same clock edge, and so do ``strobe`` and ``swap``. A chain
of four inverters with L = 0.5 um delays ``strobe`` inside the cell by 0.8 ns (tt) to 1.2 ns
(ss_hot), so the hold switch is open and its charge step has reached the StrongARM input before
the tails turn on. A chain of six inverters with L = 1 um delays ``swap``, so the crossbar
moves only once the StrongARM is back in reset.

Design
------

StrongARM
~~~~~~~~~

While ``clk`` is low, ``MC1`` to ``MC4`` precharge the latch outputs ``lp``, ``ln`` and the pair
drains ``dp``, ``dn`` to vdd, and ``MR1``, ``MR2`` discharge the pfet pair's drains ``fp``, ``fn``
to ground. When ``clk`` rises both tails turn on together:

- the nfet pair (``MN1``, ``MN2``, tail ``MTN``) discharges ``dp`` and ``dn``, ``dp`` faster
  when ``inp`` is higher;
- the pfet pair (``MP1``, ``MP2``, tail ``MTP``) charges ``fp`` and ``fn``, ``fn`` faster when
  ``inp`` is higher. ``fn`` drives ``MF2`` on ``dp`` and ``fp`` drives ``MF1`` on ``dn``, which
  gives the same sign as the nfet pair.

Once ``dp`` and ``dn`` have fallen by a threshold, the latch nfets ``MLN1`` and ``MLN2`` conduct
and the cross-coupled pair regenerates. ``lp`` falls when ``inp`` is higher, its inverter sets
the NOR latch and ``cmp`` goes to 1.

The nfet pair is low-Vt and works from about 0.55 V up at ss_cold, and the pfet pair up to about
0.7 V, so at 0.2 V only the pfet pair decides, at 1.25 V only the nfet pair, and near the middle
both add. With a standard-Vt nfet pair the gap between the two ranges sat at 0.55 to 0.65 V at
ss_cold, where a decision with 50 mV between the holds took 8 to 10 ns. The model bench found it,
because at ss_cold the best code's held level lies there. The pfet pair cannot work on ``dp`` and ``dn`` directly, because they start
at vdd and a pfet can only pull them up. Its current therefore reaches the latch through ``fp``,
``fn`` and the fold devices ``MF1`` and ``MF2``. Since ``fp`` and ``fn`` start from ground, the
fold threshold adds some delay at ss_cold, but the fold mismatch is divided by the gain from the
pfet pair to ``fp`` and ``fn``.

Both tails are long. With a short nfet tail the pair runs deep in strong inversion at 1.25 V,
its gain to ``dp`` and ``dn`` collapses and the latch mismatch takes over (the first cut's
double-tail comparator showed 14.5 mV in one sample that way). A stronger pfet tail (8/0.5) made
the pfet pair faster at ss_cold but raised the offset at the low end, so it stays at 4/0.5.

The inverters on ``lp`` and ``ln`` are the same size and sit in the same state during every
reset, so both latch outputs see the same load whatever the SR latch holds.

Track switches
~~~~~~~~~~~~~~

A plain transmission gate does not work over the range. At ss_cold with 1.62 V, both of its
devices are below threshold at 0.8 V, and the gate measured 7.5 kohm there. Each track switch is
therefore a single nfet whose gate is bootstrapped to ``vin`` + 0.85 vdd while ``trk`` is high.
While ``trk`` is low, a boot capacitor is charged to vdd with its bottom plate on ground and the
switch gate is held at ground through a cascode. When ``trk`` rises, the bottom plate moves to
``vin`` and the top plate drives the gate. No gate oxide sees more than vdd.

The bottom plate of the boot capacitor takes its charge from ``vin`` when tracking starts, so
the detector supplies it. Opening the switch leaves a charge step on the hold that is common to
both holds. It was 4 to 9 mV with the 4 pF holds of the first cut, and it shrinks in proportion
with the 10 pF holds.

Crossbar
~~~~~~~~

The crossbar nfets have bootstrapped gates as well, one boot circuit for the straight phase and
one for the crossed phase, both referred to ``vin``. The bottom plates take their charge from the
detector, never from a hold. With plain transmission gates the crossbar was so slow at ss_cold
and 0.8 V that the step from opening hold 2 had not reached ``inn`` when the comparator decided.
Both phases can overlap for a moment at the swap. The holds are within a few mV of each other
then, so the charge that passes is negligible.

Sizes
~~~~~

================= ============================== ====================================================
part              size                           why
================= ============================== ====================================================
hold capacitors   5 x cap_mim_m3_1 32 x 32 um    10.4 pF at tt, over 50 times the StrongARM input
                  each
track switches    nfet 12/0.15, bootstrapped     50 to 110 ohm from 0.3 to 1.3 V at every corner
boot capacitors   10 x 10 um (track), 6 x 6 um   gate boost of about 0.85 vdd
crossbar          nfet 2/0.15, bootstrapped      small diffusion on the StrongARM input
nfet pair         16/0.5, nf 4 (8 um2)           about 1.7 mV of pair offset
pfet pair         34/0.5, nf 4 (17 um2)          about 2 mV of pair offset; well on ``tp``
tails             nfet 2/1, pfet 4/0.5           gain at the ends of the range
fold              nfet 4/0.5                     L for matching
latch             nfet 2/0.3, pfet 2/0.15        nfet L for matching, pfet for speed
precharge, reset  1/0.15                         a whole cycle is available
================= ============================== ====================================================

The pair areas follow from the kit's threshold mismatch of 3.36 mV um (nfet) and 5.86 mV um
(pfet) over the square root of the area. The pfet pair's gate, in inversion after a decision,
is most of the input capacitance (about 160 to 200 fF), and the holds are sized against it.

Bench
-----

``benches/comparator.py`` is a command bench. It writes one ngspice deck that includes the
corner's header and the comparator netlist, runs it in one session, and prints the figures. The
detector is stood in for by an ideal source behind 300 ohm (its follower) with 100 ps logic
edges. The track switches and the straight crossbar start on and boosted, with both holds at the
level under test. Hold 1 opens at 1 ns, the source then steps by dv, and hold 2 opens on the
strobe edge at 5 ns as in the search logic.

The levels come from the corner's name. They are the lowest and highest held detector levels of
the detector bench at that corner, over all codes and lscale 0.9 to 1.1:

========= ============= ==============
corner    lowest, V     highest, V
========= ============= ==============
tt        0.38          0.96
ss_hot    0.29          0.79
ss_cold   0.40          0.80
ff_cold   0.52          1.15
other     0.29          1.15
========= ============= ==============

Any other corner (a crossing, for example) takes the span of all four.

=================== ===========================================================================
figure              what it is
=================== ===========================================================================
offset_low_mv,      input offset at the lowest and highest held level: 8 halvings of dv over
offset_high_mv      +-32 mV, each decision read 5 ns after strobe; the held difference at the
                    flip point is then read back in reset, so the figure refers to the held
                    levels and not to the source
offset_mv           whichever of the two has the larger magnitude, with its sign
late_decisions      comparisons at both levels with 1 mV of overdrive either way that were not a
                    full, correct level 4 ns after strobe
share_factor        held difference before the second comparison over the one before the first,
                    both read in reset, at the lowest level; hold 2 opens a cycle before the
                    first strobe, and the swap comes on the strobe's falling edge
track_error_mv      how far hold 2 is behind a 50 mV step after three cycles of tracking, with
                    its switch restarted from off
range_failures      comparisons 100 mV below the lowest and 100 mV above the highest level, with
                    hold 2 15 mV below and above hold 1, that were not a full, correct level
                    4 ns after strobe
c_in_ff             largest input capacitance at the two levels, in reset and 11 ns after
                    strobe, from the charge an ideal source on ``inp`` delivers for a 10 mV step
                    while another holds hold 1 at the same voltage
c_hold_pf           smallest hold capacitance at the same levels, from the charge of the source
                    on hold 1
hold_ratio          c_hold_pf over c_in_ff
cpu_s               CPU time of the ngspice run
=================== ===========================================================================

The bench stops with an error, and prints no figures, when a measurement failed, when a
comparison in the bisection was not a full logic level, or when the offset lies outside the
bisection range. The share run is made at the lowest level only, because that is where the
input capacitance in reset, and so the sharing, is largest.

The deck uses Gear integration. With the default trapezoidal rule a step of 100 ps moved the
offset by up to 12 mV, and 50 ps was needed for 0.03 mV. Gear gives the same offsets as
trapezoidal at 25 ps within 0.1 mV and takes about 20% less CPU time.

Runs at one level differ only in their sources, which ``alter`` changes directly.
``alterparam`` with ``reset`` reloads the models and is used only to change the level, so that
the initial conditions follow it.

Results
-------

Results for 30 mismatch samples of the schematic per corner, from the CI run of commit 90bf295,
with the low-Vt nfet pair, are below. The two end columns are population sigmas of
``offset_low_mv`` and ``offset_high_mv``.

======== ======== ======== ======== =============== ========== ========== ======= =============
corner   sigma,   low end, high     share_factor,   hold_ratio c_in_ff,   late /  CPU a run, s
         mV       mV       end, mV  least           least      ff, most   range
======== ======== ======== ======== =============== ========== ========== ======= =============
tt       2.37     1.54     2.03     0.979           60.4       171        0 / 0   7.4 to 11.3
ss_hot   2.58     1.64     2.22     0.982           67.3       173        0 / 0   6.7 to 9.2
ss_cold  2.41     1.55     2.08     0.984           74.3       156        30 / 0  6.4 to 12.3
ff_cold  2.55     1.41     2.30     0.976           49.2       186        0 / 0   11.5 to 17.6
======== ======== ======== ======== =============== ========== ========== ======= =============

The offset column is the sigma of ``offset_mv``, the signed larger of the two ends, which is what
the specification's row reads. Every sample decided correctly 100 mV beyond the held levels of its
corner. The tracking error after three cycles is under 0.1 mV at every corner. The CPU time is
the bench's ``cpu_s``, taken while CI ran eight jobs at once.

A whole calibration at tt with this comparator, on the schematic netlists of every block, ended
at the best code for lscale 0.9, 1.0 and 1.1 (codes 13, 10 and 7, a loss of 0 dB), with search
times of 0.73, 0.51 and 0.51 us.

Open items:

- At ss_cold every sample is late at the low end of the held levels (0.40 V, where the pfet pair
  works alone): with 1 mV of overdrive ``cmp`` is not a full level 4 ns after ``strobe``. Near
  0.55 V at ss_cold a decision with a few mV takes up to 9 ns. The flow constrains ``cmp`` at
  9.8 ns after the clock edge that raises ``strobe``, and a comparison that is still undecided
  at the sampling edge can only turn a win into a tie, because a neighbour must win both
  comparisons.
- A run at ff_cold takes 11.5 to 17.6 s of CPU in CI, over the 10 s budget.
- At ff_cold the holds are 49.2 times the input capacitance, just short of the 50 budgeted,
  because the low-Vt nfet pair has more gate capacitance. The share factor stays at 0.976.
