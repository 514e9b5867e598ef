Comparator
==========

The comparator decides which of two held detector levels is higher. The detector output
(``vin``) is tracked onto two hold capacitors through bootstrapped switches, one hold per code
under test. A bootstrapped crossbar connects the holds to the StrongARM inputs ``inp`` and
``inn``, either straight (``swap`` low) or crossed (``swap`` high). The StrongARM has an nfet
input pair and a pfet input pair, each on its own clocked tail, working into one cross-coupled
latch. The schematic decides correctly in time for the sampling clock edge for any held level
from 0.19 V to 1.25 V at every corner. The drawn cell does not at ss_cold near 0.6 V, where a
decision with 1 mV takes 11.9 ns, later than that edge (pending row
``comparator:spec:decision_time``). An SR latch keeps the decision on ``cmp`` for the rest of
the cycle.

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
is above hold 1. ``cmp`` stays at its level until the next strobe, because the SR latch holds it
while the StrongARM resets. On the schematic it is a full logic level within 4 ns of ``strobe``
rising at the ends of the held span at every corner, and within 5.62 ns at the slowest level at
ss_cold. The drawn cell takes up to 3.94 ns at tt and 5.67 ns at ss_hot, and its slowest
decision at ss_cold, 11.9 ns with 1 mV at 0.60 V, fails the 8 ns row.

``trk`` and ``strobe`` change on the same clock edge, and so do ``strobe`` and ``swap``. A chain
of four inverters with L = 0.5 um delays ``clk`` inside the cell by 0.7 ns (tt) to 0.9 ns
(ss_hot, ss_cold) from the middle of the ``strobe`` edge, and by 1.2 to 1.7 ns in the drawn
cell, so the hold switch is open and its charge step has reached the StrongARM input before
the tails turn on. A chain of six inverters with L = 1 um delays ``swap``, so the crossbar
moves only once the StrongARM is back in reset. The chain inverters are 4 um (pfet) and 2 um
(nfet) wide, so that the drawn wiring of about 13 fF a stage adds little to the delay.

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
because at ss_cold the best code's held level lies there.

The handover is still the slowest spot. At 0.55 V and ss_cold both pairs are weak, and with a
34/0.5 pfet pair a decision with 1 mV between the holds took 8.3 ns. There the pfet pair is
limited by its own gate voltage and not by its tail, so its current follows W/L. The pair is
therefore 48/0.35, which doubles W/L on the same 17 um2 and keeps the threshold mismatch and
the gate capacitance of the 34/0.5 pair. The same decision now takes 5.5 ns, and the slowest
level at ss_cold, 0.575 V, 5.9 ns. A low-Vt pfet pair was faster still, but it raised the offset
sigma at ss_cold to 3.8 to 4.1 mV (the trials are in the failure note "Comparator: slow decisions
where the pfet pair hands over to the nfet pair").

The pfet pair cannot work on ``dp`` and ``dn`` directly, because they start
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

A boot capacitor is charged only while its phase is off. tune_fsm therefore raises ``swap`` for
the first four cycles of every settle, so that the straight phase is boosted for the first
comparison after power-up or sleep. Without that pulse the first decision saw whatever charge
the supply ramp had left on ``inp`` and ``inn`` (failure note "Comparator: the first comparison
after power-up did not see the holds").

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
pfet pair         48/0.35, nf 8 (17 um2)         about 2 mV of pair offset; well on ``tp``
tails             nfet 2/1, pfet 4/0.5           gain at the ends of the range
fold              nfet 4/0.5                     L for matching
latch             nfet 2/0.3, pfet 2/0.15        nfet L for matching, pfet for speed
precharge, reset  1/0.15                         a whole cycle is available
================= ============================== ====================================================

The pair areas follow from the kit's threshold mismatch of 3.36 mV um (nfet) and 5.86 mV um
(pfet) over the square root of the area. The pfet pair's gate, in inversion after a decision,
is most of the input capacitance (about 155 to 210 fF), and the holds are sized against it.

Bench
-----

``benches/comparator.py`` is a command bench. It writes one ngspice deck that includes the
corner's header and the comparator netlist, runs it in one session, and prints the figures. The
detector is stood in for by an ideal source behind 300 ohm (its follower) with 100 ps logic
edges. The track switches and the straight crossbar start on and boosted, as the settle leaves them, with both holds at the
level under test. Hold 1 opens at 1 ns, the source then steps by dv, and hold 2 opens on the
strobe edge at 5 ns as in the search logic.

The levels come from the corner's name. They are the lowest and highest held detector levels of
the detector bench at that corner, over all codes and lscale 0.9 to 1.1. The single-ended variant
holds lower levels at the slow corners, because its output is about 1 dB lower at the same tone
(0.269 V at ss_hot and 0.372 V at ss_cold in the calibrations of the CI run of commit d877a6c), so
there the low end is taken about 25 mV below the variant's:

========= ============= ==============
corner    lowest, V     highest, V
========= ============= ==============
tt        0.38          0.96
ss_hot    0.24          0.79
ss_cold   0.35          0.80
ff_cold   0.52          1.15
other     0.24          1.15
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

Decision time
~~~~~~~~~~~~~

``benches/comparator_speed.py`` is the command bench of the comparator's own configuration,
``signoff/comparator.toml``, whose one row asks for a full level on ``cmp`` within 8 ns of
``strobe``. It uses the source, switch timing and held levels of the comparator bench, without
mismatch, and walks the corner's whole span of held levels in equal steps of at most 25 mV (25
levels at tt, 17 at ss_cold, 21 at ss_hot).

At each level it bisects the source step for the flip point, reading each trial 8 ns after
``strobe``: 8 halvings of +-32 mV at the first level, then 4 halvings of +-2 mV around the
neighbouring level's flip point, widened again if the flip point lies at the edge. Hold 2 has not
settled through the 300 ohm source when it opens, so a source step reaches it as about 0.55 of
itself. The bench takes that ratio from the held difference of the first two trials and then
makes two timed comparisons with 1 mV of held difference beyond the flip point, one either way.

Before each comparison the SR latch is forced to the wrong level until 0.4 ns through a B source
on its ``q`` node (``xsa.q`` in the schematic, the labelled net ``xsa_q`` in the layout), so
``cmp`` has to move. The time runs from the middle of the strobe edge (5.05 ns) to ``cmp``
crossing 90% or 10% of vdd.

=================== ===========================================================================
figure              what it is
=================== ===========================================================================
decision_ns         slowest of the timed comparisons over all levels
slowest_level_v     the level where it was taken
overdrive_least_mv, smallest and largest held difference from the flip point in the timed
overdrive_most_mv   comparisons, a check of the step ratio
cpu_s               CPU time of the ngspice run
=================== ===========================================================================

The bench stops with an error, so the row fails, when a trial of a bisection is not a full
level, when a flip point lies outside its range, when the latch was not preset, or when a timed
comparison does not end at the correct full level within 12 ns.

First comparison
~~~~~~~~~~~~~~~~

``benches/comparator_first.py`` checks the first comparison after power-up, which the other
benches start past. It runs tune_fsm in Icarus (``benches/first_step.sv``) from its reset at the
end of a 0.2 us supply ramp to the first strobe, with ``bias_ok`` 50 ns after the release, and
replays its drives of the comparator as 100 ps edges into one deck. The supply ramps from zero
with no initial condition. The detector is stood in for as in the comparator bench, at the
corner's lowest and highest held level, and goes 15 mV up while ``code`` holds the neighbour
(code 9). ``cmp`` is read 0.1 ns before the clock edge that samples the first decision, and must
be a full 0, since hold 2 is the higher one. The bench stops with an error when hold 2 is less
than 10 mV above hold 1 at the strobe or ``swap`` is not low there.

``first_comparison`` in signoff/dubla.toml counts the wrong first decisions of both levels in
every mismatch sample (30) at ss_cold and ff_cold, both at 1.62 V, and allows none.

Results
-------

Results for 30 mismatch samples of the schematic per corner are below, from the comparator bench
of signoff/dubla.toml in the CI run of commit d43144b (the comparator's schematic, with the
48/0.35 pfet pair, the boot pull-down pair and ``MB10``). The sigma column is what the
specification's row reads; the two end columns are population sigmas of ``offset_low_mv`` and
``offset_high_mv``.

======== ======== ======== ======== =============== ========== ========== ======= =============
corner   sigma,   low end, high     share_factor,   hold_ratio c_in_ff,   late /  CPU a run, s
         mV       mV       end, mV  least           least      ff, most   range
======== ======== ======== ======== =============== ========== ========== ======= =============
tt       2.78     2.06     2.18     0.980           51.4       199        0 / 0   9.2 to 14.4
ss_hot   2.80     2.20     2.09     0.983           54.6       209        0 / 0   9.1 to 11.6
ss_cold  2.76     2.03     2.19     0.984           66.0       173        0 / 0   8.7 to 12.8
ff_cold  2.70     1.81     2.26     0.977           43.1       210        0 / 0   12.4 to 17.2
======== ======== ======== ======== =============== ========== ========== ======= =============

The offset column is the sigma of ``offset_mv``, the signed larger of the two ends. Every sample
decided correctly 100 mV beyond the held levels of its corner. The tracking error after three
cycles is under 0.06 mV at every corner. No sample had a late comparison at 4 ns. The wider pfet
pair has more overlap capacitance than the 34/0.5 pair had, so the holds are 43 times the input
capacitance at ff_cold; the plan's budget reads the share factor (0.96 or more) in place of
that ratio. The CPU time is the bench's ``cpu_s``, with the rest of CI running beside it; a run
takes up to 17.2 s, over the plan's 10 s, on a machine where the same bench took at most 9.2 s
in the CI run of 30a5fbd (pending row ci_time).

In the same run the first-comparison bench found every first decision following the holds, in
all 30 samples at ss_cold and at ff_cold with 1.62 V. The StrongARM inputs were within 0.1 uV (the printed
precision) of the holds at the first strobe, where hold 2 stood 15.8 to 16.3 mV above hold 1. A run took 10.9
to 16.6 s of CPU.

The decision-time bench on the schematic gave the following, from ``signoff sim`` on the working
tree with the 48/0.35 pair, before the boot pull-down pair and ``MB10`` were added (its CPU time
is the bench's ``cpu_s``). With them, the schematic gives 5.62 ns at ss_cold (0.575 V), the run
of the failure note "Comparator: the drawn cell against the schematic".

======== ============ ================ ========
corner   decision, ns slowest level, V CPU, s
======== ============ ================ ========
tt       2.32         0.670            40.1
ss_hot   3.33         0.640            30.9
ss_cold  5.89         0.575            29.4
ff_cold  1.66         0.665            62.4
======== ============ ================ ========

With the 34/0.5 pair the same bench could not finish at ss_cold, because the bisection at 0.55 V
was not decided 8 ns after ``strobe``.

Layout
------

``layout/comparator.tcl`` draws the cell in one Magic script. It places the kit's generated
transistors and MIM capacitors and draws every wire as explicit boxes, from a net table in the
script that lists each device with its size and nets. The cell is 150.7 x 218.2 um (32,880 um2).
The transistors stand in a column about 62 um wide at the left, with the four boot capacitors
below it, and the ten hold units stand beside it in two columns of five. The schematic's
estimated wire loads were removed once the layout existed.

.. image:: comparator_layout.png

The transistors stand in ten rows, from the bottom up:

=== ==========================================================================================
row contents
=== ==========================================================================================
1   boot nfets of the four boot circuits, each track switch (four 3/0.15 fingers) beside its
    own boot circuit, and the crossbar
2   boot pfets, each boot circuit in a well of its own on its top plate
3   nfets of the input buffers and the delay chains
4   their pfets, in the same order
5   nfet pair
6   StrongARM pfets, with the ``clk`` inverter's pfets on the axis between the tail halves
7   StrongARM nfets, with the ``clk`` inverter's nfets on the axis
8   pfet pair in a well of its own on ``tp``
9   SR latch nfets
10  SR latch pfets
=== ==========================================================================================

The StrongARM's pfet row stands below its nfet row, so that ``fp`` and ``fn`` run from the pfet
pair's drains to the fold and reset devices across the pair's gate band only.

Every source and drain rises on metal2 into a band of metal3 tracks above its row, and every
gate falls into a band below it. A net that leaves its band has a metal4 line near the middle
of its contacts. ``inp``, ``vss`` and ``inn`` have lines beside the rows, with ``vss`` between
the two inputs. The capacitor nets come down onto their plates on metal4 lines of their own.
Each row has a tap strip, each pfet well has its own, and there is one substrate ground
(``vss``).

In the bands of the lower four rows, nets whose tracks do not overlap share a track (left-edge
packing). The script routes in passes: the first gives every net its own track, and each later
pass packs the bands with the lines of the pass before, until the lines stop moving (three
passes today). The StrongARM's bands keep one track a net. There its nets take the tracks next
to their row and the clocks the farthest ones, and each differential pair gets two tracks a net
in the order A B B' A', with ``vss`` between every two tracks in the pairs' drain bands.

Matching:

- nfet pair: four 2-finger halves in the order MN1 MN2 MN2 MN1, with a dummy at each end;
- pfet pair: four 4-finger halves in the same order, with a dummy at each end;
- ``MR1 MF2 MLN1 | MLN2 MF1 MR2`` and ``MC1 MC3 MLP1 | MLP2 MC4 MC2`` mirror-symmetric about the
  StrongARM axis, with the SR latch beside them;
- hold units in a checkerboard: each column reads hold 1, hold 2, hold 1, hold 2, hold 1 from the
  bottom on the left and the opposite on the right, so the two holds share their centre across
  the columns and differ by a fifth of a unit pitch along them;
- crossbar in the order MX1 MX4 MX3 MX2, which maps onto itself when ``inp`` and ``inn`` and the
  two holds change places.

The hold units are turned a quarter clockwise, so each unit's bottom plate contact (a via3
column on one edge of the generated cell) lies along its lower edge. A top plate then leaves
sideways on a metal4 stub. Hold 1's units reach a metal5 bus up the left side of the array and
hold 2's a bus up the right side, which continues along the bottom to hold 2's line. A unit that
stands in the column away from its bus goes into the gap between the columns and crosses the
unit beside it on a metal5 strap. The bottom plates join a metal3 strip in that gap, and the
first unit's plate ties it to ``vss``.

The extracted netlist (capacitance only, parallel fingers folded) puts this wiring on the
StrongARM's nodes, against the previous drawing (a tall column with the ten holds in one row):

=============================== ============= =============
net                             this drawing  previous
=============================== ============= =============
``fp``, ``fn``                  27.6 fF       29.6 fF
``dp``, ``dn``                  19.2, 18.6 fF 19.1, 18.5 fF
``lp``, ``ln``                  22.3, 22.8 fF 21.6, 22.1 fF
``tn``                          30.3 fF       24.2 fF
``tp``                          70.1 fF       62.9 fF
``clk``, ``clk_b``              19.5, 33.0 fF 18.7, 38.5 fF
strobe chain, each stage        9.2 to 11.1   11.9 to 14.8
``inp``, ``inn``                64.4, 54.2 fF 72.5, 62.2 fF
=============================== ============= =============

Apart from ``inp`` and ``inn``, whose lines run beside the rows, and the SR latch's own nets, no
mirrored pair of nets differs by more than 0.5 fF. Without mismatch the offset at tt is
-0.09 mV at the low held level and 0.14 mV at the high one. The steps, the earlier drawings and their figures are in the
failure note "Comparator: the drawn cell against the schematic".

``signoff run signoff/comparator.toml`` on this drawing:

============================ ===================================================================
check                        result
============================ ===================================================================
DRC, Magic and KLayout       no errors
LVS                          match
decision time, tt            3.94 ns at 0.718 V (CPU 39 s)
decision time, ss_hot        5.67 ns at 0.690 V (CPU 32 s)
decision time, ss_cold       open: a bisection at 0.5 V is not a full level 8 ns after
                             ``strobe``; with later reads the slowest decision is 11.9 ns at
                             0.60 V (failure note)
============================ ===================================================================

Open items of the layout:

- The decision time at ss_cold. At 0.5 to 0.65 V both input pairs are weak, and the StrongARM's
  wiring (``fp``, ``fn``, ``dp``, ``dn``, ``lp``, ``ln`` above all) still doubles the decision
  time there. A low-Vt fold, a 32/0.5 nfet pair and tails of 8/0.5 and 4/1 met the row (7.70 ns)
  but took the offset sigma at tt to 3.4 mV (failure note).
- The whole-IP benches of both variants still simulate the comparator's schematic: with the
  drawn cell their bisections, read 5 ns after ``strobe``, fail at ss_hot and ss_cold.
- The offset sigma at tt on the drawn cell is 3.4 mV over the bench's 30 samples, above the plan's
  3 mV. The samples are assigned to the devices in the order of the extracted netlist, so a new
  drawing draws a new set of samples (failure note).
