Comparator
==========

The comparator decides which of two held detector levels is higher. The detector output
(``vin``) is tracked onto two hold capacitors through bootstrapped switches, one hold per code
under test. A bootstrapped crossbar connects the holds to the comparator inputs ``inp`` and
``inn``, either straight (``swap`` low) or crossed (``swap`` high). The comparator itself is a
double-tail latch whose first stage has an nfet pair and a pfet pair in parallel, so it works
for any held level from 0.3 V to 1.3 V. An SR latch keeps the decision on ``cmp`` for the rest of
the cycle. The schematic is ``xschem/comparator.sch``. It is typed out by
``xschem/comparator_sch.py``, so sizes are changed in the script and the schematic is written
again.

Ports
-----

======== ========= ===============================================================
pin      direction function
======== ========= ===============================================================
vin      in        detector level, tracked onto the holds
trk1     in        tracks ``vin`` onto hold 1 while high
trk2     in        tracks ``vin`` onto hold 2 while high
swap     in        low: ``inp`` is hold 1, ``inn`` is hold 2; high: crossed
strobe   in        the comparator evaluates while high and resets while low
cmp      out       1 when ``inp`` is above ``inn``, held until the next strobe
vdd, vss supply    1.62 to 1.98 V
======== ========= ===============================================================

Every logic input is buffered by local kit inverters.

Operation
---------

With ``swap`` low, ``cmp`` = 1 means hold 1 is above hold 2. With ``swap`` high it means hold 2
is above hold 1. ``cmp`` is a full logic level within 4 ns of ``strobe`` rising and stays there
until the next strobe, because the SR latch (a NAND pair fed through one inverter from each
latch output) holds it while the comparator resets.

``trk`` and ``strobe`` change on the same clock edge, and so do ``strobe`` and ``swap``. A chain
of four inverters with L = 0.5 um delays ``strobe`` inside the cell by 0.8 ns (tt) to 1.2 ns
(ss_hot), so the hold switch is open and its charge step has reached the comparator input before
the first stage starts. A chain of six inverters with L = 1 um delays ``swap``, so the crossbar
moves only once the comparator is back in reset.

Design
------

Track switches
~~~~~~~~~~~~~~

A plain transmission gate does not work over the range. At ss_cold with 1.62 V, both of its
devices are below threshold at 0.8 V, and the gate measured 7.5 kohm there. Each track switch is
therefore a single nfet whose gate is bootstrapped to ``vin`` + 0.85 vdd while ``trk`` is high.
While ``trk`` is low, a boot capacitor is charged to vdd with its bottom plate on ground and the
switch gate is held at ground through a cascode. When ``trk`` rises, the bottom plate moves to
``vin`` and the top plate drives the gate. No gate oxide sees more than vdd.

The bottom plate of the boot capacitor takes its charge from ``vin`` when tracking starts, so
the detector supplies it and the hold moves by under 0.1 mV. Opening the switch leaves a step of
4 mV (ss corners) to 9 mV (ff_cold) on the hold at 0.8 V. The step is common to both holds. A
threshold mismatch of 2.5 mV (one sigma for this nfet) changes it by well under 1%, so what is
left is small against the comparator's offset.

Crossbar
~~~~~~~~

The crossbar nfets have bootstrapped gates as well, one boot circuit for the straight phase and
one for the crossed phase, both referred to ``vin``. The bottom plates take their charge from the
detector, never from a hold. With plain transmission gates the crossbar was so slow at ss_cold
and 0.8 V that the step from opening hold 2 had not reached ``inn`` when the comparator decided,
which read as 4.4 mV of offset in the typical netlist. Both phases can overlap for a moment at the
swap. The holds are within a few mV of each other then, so the charge that passes is negligible.

Comparator
~~~~~~~~~~

The first stage has two halves that evaluate together while ``strobe`` is high:

- the N half (``MN1``, ``MN2``, tail ``MTN``) discharges ``fn1`` and ``fn2`` from vdd, ``fn1``
  faster when ``inp`` is higher;
- the P half (``MP1``, ``MP2``, tail ``MTP``) charges ``fp1`` and ``fp2`` from ground, ``fp2``
  faster when ``inp`` is higher. ``MF1`` and ``MF2`` fold ``fp1`` onto ``fn2`` and ``fp2`` onto
  ``fn1``, which gives the same sign as the N half.

The N half works from about 0.7 V up and the P half up to about 0.9 V. At 0.3 V only the P half
conducts, at 1.3 V only the N half, and in between both add. In the second stage ``MR1`` and
``MR2`` hold the latch outputs ``o1`` and ``o2`` at ground until ``fn1`` or ``fn2`` falls. The
side released first rises and the cross-coupled pair regenerates, so ``o1`` rises when ``inp`` is
higher and sets the SR latch.

Both tails have a long channel, and the N tail is also narrow. With a minimum-length tail the N
pair runs deep in strong inversion at 1.3 V and its gain from input to ``fn`` collapses. The
mismatch of the release and latch devices then dominates, and one mismatch sample at ff_cold
showed 14.5 mV of offset at 1.3 V. The weak tail limits the current and keeps the gain.

================= ============================== ====================================================
part              size                           why
================= ============================== ====================================================
hold capacitors   2 x cap_mim_m3_1 32 x 32 um    4.1 pF at tt, at most 5 pF with cap high
track switches    nfet 12/0.15, bootstrapped     50 to 110 ohm from 0.3 to 1.3 V at every corner
boot capacitors   10 x 10 um (track), 6 x 6 um   gate boost of about 0.85 vdd
crossbar          nfet 2/0.15, bootstrapped      small diffusion on the comparator input
N pair            nfet 6/0.5, nf 2 (3 um2)       offset against input capacitance
P pair            pfet 10/0.5, nf 2 (5 um2)      as the N pair; well on the tail for headroom
tails             nfet 1/1, pfet 4/0.5           gain at the ends of the range
fold, release     nfet 2/0.5, nfet 2/0.3         L for matching
latch             nfet 1/0.15, pfet 2/0.15       speed at ss_hot
================= ============================== ====================================================

The pair areas are set by the input capacitance. The kit gives a threshold mismatch of
3.36 mV um (nfet) and 5.86 mV um (pfet) over the square root of the area, so a 1.5 mV offset would
need about 15 um2 for each nfet and 45 um2 for each pfet, several hundred fF of gate. The holds
may not exceed 5 pF with cap high, so 3 and 5 um2 is what the 50 to 1 ratio allows.

Bench
-----

``benches/comparator.sp`` drives ``vin`` from an ideal source behind 300 ohm (the detector's
follower) with 100 ps logic edges. The track switches and the straight crossbar start on and
boosted, with both holds at the level under test. Hold 1 opens at 2 ns, the source then steps by
dv, and hold 2 opens on the strobe edge at 8 ns as in the search logic. The bench prints:

=================== ===========================================================================
figure              what it is
=================== ===========================================================================
offset_mv           input offset at 0.8 V: 8 halvings of dv over +-50 mV, each decision read
                    6 ns after strobe; the held difference at the flip point is then read back
                    in reset, so the figure refers to the held levels and not to the source
late_decisions      comparisons at 0.8 V with 1 mV of overdrive either way that were not a full,
                    correct level 4 ns after strobe
share_factor        held difference before the second comparison over the one before the first,
                    both read in reset; hold 2 opens a cycle before the first strobe, and the
                    swap comes on the strobe's falling edge as in the search logic
track_error_mv      how far hold 2 is behind a 50 mV step after three cycles of tracking, with
                    its switch restarted from off
range_failures      comparisons at 0.3 V and 1.3 V with hold 2 15 mV below and above hold 1 that
                    were not a full, correct level 4 ns after strobe
c_in_ff             largest input capacitance at 0.3, 0.8 and 1.3 V, in reset and 12 ns after
                    strobe, from the charge an ideal source on ``inp`` delivers for a 10 mV step
                    while another holds hold 1 at the same voltage
c_hold_pf           smallest hold capacitance at the same levels, from the charge of the source
                    on hold 1
hold_ratio          c_hold_pf over c_in_ff
=================== ===========================================================================

Every figure is printed only when its measurements succeeded; otherwise the bench prints an
error line. The range check uses 15 mV because only one pair works at each end, so the offset
there is that pair's alone (about 3.7 mV sigma for the pfets at 0.3 V). A comparator that sticks,
is late or decides the wrong way at either end still fails it.

The input capacitance after a decision (up to 64 fF) is about twice the one in reset (about 20
to 35 fF), because the pair channels are then fully formed. Only the reset value shares
charge at the swap, and the eval charge returns to the holds when the comparator resets. We still
divide by the larger one, so hold_ratio is a lower bound.

Runs at one level differ only in their sources, which ``alter`` changes directly.
``alterparam`` with ``reset`` reloads the models (about 0.4 s each) and is used only to change the
level, so that the initial conditions follow it.

Results
-------

Results for 30 mismatch samples of the schematic per corner, from
``signoff sim signoff/dubla.toml comparator --corner C --samples 30 -j 2``, are below.

======== ================ =============== ========== ============== ============ ======= =========
corner   offset sigma, mV share_factor    hold_ratio c_in_ff        c_hold_pf    late /  CPU per
                                                                                 range   run, s
======== ================ =============== ========== ============== ============ ======= =========
tt       3.30             0.984 - 0.987   70 - 71    58 - 59        4.07 - 4.10  0 / 0   6.4
ss_hot   3.32             0.984 - 0.986   81 - 85    56 - 59        4.75 - 4.80  0 / 0   6.4
ss_cold  3.11             0.989 - 0.992   87 - 90    53             4.58 - 4.72  0 / 0   6.3
ff_cold  2.39             0.981 - 0.986   55 - 56    63 - 64        3.50 - 3.57  0 / 0   8.9
======== ================ =============== ========== ============== ============ ======= =========

The tracking error after three cycles is under 1 uV at every corner, and every sample decided
correctly at 0.3 V and 1.3 V and in time at 0.8 V. The CPU time is the user time of the 30
single-threaded runs divided by 30.

The offset meets the specification's 5 mV at every corner but is above the plan's budget of
1.5 mV. The search compares each pair of codes twice with the inputs swapped, so an offset turns a
decision into a tie and never into a wrong winner. A smaller offset needs larger pairs, and then
either a larger input capacitance than the 50 to 1 ratio allows or holds above 5 pF.
