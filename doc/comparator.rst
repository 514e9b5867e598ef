Comparator
==========

The comparator decides which of two held detector levels is higher. The detector output
(``vin``) is tracked onto two hold capacitors, one per code under test. A crossbar connects the
two holds to the inputs of a StrongARM latch, either straight (``swap`` low) or crossed
(``swap`` high), and an SR latch after the StrongARM keeps the decision on ``cmp`` for the rest
of the cycle. The schematic is ``xschem/comparator.sch``. It is typed out by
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
swap     in        low: + input is hold 1, - input is hold 2; high: crossed
strobe   in        StrongARM evaluates while high, resets while low
cmp      out       1 when the + input is above the - input, held until the next strobe
vdd, vss supply    1.62 to 1.98 V
======== ========= ===============================================================

Every logic input is buffered by local kit inverters.

Operation
---------

With ``swap`` low, ``cmp`` = 1 means hold 1 is above hold 2. With ``swap`` high it means hold 2
is above hold 1. ``cmp`` is a full logic level within 4 ns of ``strobe`` rising and stays there
until the next strobe, because the SR latch (a NAND pair fed through one inverter from each
StrongARM node) holds it while the StrongARM resets.

Both ``trk`` and ``strobe`` change on the same clock edge, and so do ``strobe`` and ``swap``.
Two long-L inverters delay ``strobe`` inside the cell so that the StrongARM starts only once the
track switch is open, and a four-stage chain delays ``swap`` so that the crossbar moves only
once the StrongARM is back in reset. Without the swap delay the crossbar connects the holds to
input devices that are still conducting, and the second comparison loses several percent of the
difference.

Design
------

The StrongARM has a pfet input pair, because the detector level at the design amplitude sits
between about 0.3 V and 0.8 V. Its internal nodes are reset to ground while ``strobe`` is low.

================= ============================== ====================================================
part              size                           why
================= ============================== ====================================================
hold capacitors   2 x cap_mim_m3_1 34 x 34 um    4.8 pF each nominal, 5.4 pF with cap high
track switches    nfet 10/0.15, pfet 20/0.15     pfet well on the hold node, no body effect
crossbar          nfet 6/0.15, pfet 12/0.15      pfet well on the hold node, as above
input pair        pfet 10/1.5, nf 2 (15 um2)     offset; well on the tail for headroom
latch             nfet and pfet 2/0.15           minimum L, so it regenerates in time at ss_hot
tail              pfet 8/0.15                    driven through a long-L pull-down, slower edge
reset             nfet 0.5/0.15                  a full clock cycle is available
================= ============================== ====================================================

The crossbar is the part to watch. Near mid-rail both devices of a transmission gate are weak,
and the StrongARM kicks its inputs by up to 140 mV when the tail turns on. The input then
recovers through the crossbar, and any mismatch in its resistance turns the common kick into a
differential error that the StrongARM integrates. We put the crossbar pfets' wells on their hold
node, which removes the body effect, and slow the tail edge with a long-L driver. Note that a well
on a hold node also means that ``vin`` more than about 0.5 V above a hold forward-biases the
track pfet's junction, so the detector must stay within its range while a level is held.

Results
-------

``benches/comparator.sp`` drives ``vin`` at 0.5 V through 1 kohm with 100 ps logic edges, tracks
0.5 V onto hold 1 and 0.5 V + dv onto hold 2, strobes once with ``swap`` low and bisects dv
12 times over +-20 mV. It prints ``offset_mv`` (signed), ``late_decisions`` (comparisons at
1 mV overdrive that were not a full level 4 ns after strobe), ``share_factor`` (held difference
seen by the second comparison over the difference before the first one, from a transient with
50 mV) and ``hold_ratio`` (from AC at 1 MHz: hold 1 capacitance over the StrongARM input
capacitance in differential mode, both holds shorted, StrongARM in reset).

Results for 30 mismatch samples of the schematic, with the held level at 0.5 V, are below. A
run takes about 8 s of CPU time on one thread at tt.

======== ================ ============== ========== ===============
corner   offset sigma, mV share_factor   hold_ratio late_decisions
======== ================ ============== ========== ===============
tt       3.49             1.033 - 1.039  12 - 13    0 in 30
ss_hot   2.86             1.026 - 1.028  26 - 29    1 in 6 of 30
ss_cold  no result        no result      no result  no result
ff_cold  3.65             1.056 - 1.063  6.4 - 6.6  0 in 30
======== ================ ============== ========== ===============

The offset meets the specification's 5 mV at tt, ss_hot and ff_cold, but is above the 1.5 mV
that the tie window budget allows. Several things are not right yet:

- At ss_cold the StrongARM does not resolve at 0.5 V. The pair drains are pulled below ground
  when the reset ends and do not recover within the strobe, so every run fails.
- At tt the comparator works with held levels from 0.3 V to 0.5 V and fails at 0.65 V and above,
  while the detector's level ranges from about 0.3 V to 1.2 V over corners and amplitudes.
- The share factor is above 1, so the swap adds 3 to 6% to the held difference instead of
  removing some. The held levels move at the swap by more than ordinary charge sharing would
  explain, and the cause is not known.
- The AC figures (StrongARM input 0.2 to 1.7 pF, hold node 5.9 to 11 pF) are far above what the
  device sizes give, so ``hold_ratio`` is not trustworthy. Only the transient share factor
  should be used for the hold path.
- A held difference of 50 mV reaches only about 46 mV after three cycles of tracking through
  1 kohm, which means the hold node settles more slowly than 4.8 pF would.
