Comparator: the drawn cell against the schematic
================================================

Every figure here is from the extracted layout (``build/layout/comparator.pex.spice``, Magic,
capacitance only, fingers folded by ``layout/merge_fingers.py``) unless it says schematic. The
decision times come from ``signoff run signoff/comparator.toml`` or ``signoff sim`` of its
``comparator_speed`` bench, the offsets from the comparator bench (``benches/comparator.py``).

Earlier drawings
----------------

================================================ ==========================================================
drawing                                          result
================================================ ==========================================================
every net on a spine of lines beside the rows    30 fF between neighbouring stages of the strobe chain,
                                                 ``clk`` not up within 3 ns of ``strobe``
lines near the contacts, minimum chain           strobe to ``clk`` 4.0 ns at ss_cold; the chain inverters
                                                 were widened to 4/0.5 (pfet) and 2/0.5 (nfet)
lines near the contacts, paired A B B' A' tracks decision time tt 5.05 ns, ss_hot 7.40 ns; ss_cold fails
                                                 (0.45 V undecided, 7.7 and 8.4 ns with 1 mV); every sample
                                                 of the comparator bench stopped in the swap run, because
                                                 hold 2's boot switch did not restart
boot pull-down pair 2/0.15 (``BOOT_PULL``),      decision time tt 4.50 ns (0.718 V), ss_hot 6.42 ns
``MB10`` in series with ``MB7``, strobe chain    (0.715 V); ss_cold fails (a bisection at 0.475 V not a
rows moved below the StrongARM                   full level); every sample of the comparator bench fails
                                                 with "the capacitance run at low gave no charge"
================================================ ==========================================================

The boot fix works: hold 2 restarts and tracks in every sample (share factor 0.970, track error
0.04 mV).

The capacitance run and KLU
---------------------------

The capacitance run tied ``inp`` and ``hold1`` to ideal sources through 1 mohm, with the bench's
``.option klu``. On every extracted netlist we tried, with or without mismatch, the transient
stopped at the first ``strobe`` edge after it with "Timestep too small ... trouble with node
vforce_hold#branch", so ``q_eval`` kept its preset 0 and the bench reported "the capacitance run
at low gave no charge". The same deck runs to the end with the default solver, or with KLU and
1 ohm in place of 1 mohm, and then gives 227 fF of input capacitance in evaluation. The schematic
did not trip it. The bench now puts 1 ohm in series during the capacitance run (0.2 ps with the
inputs' capacitance). The offsets below marked "no KLU" were taken before that change, from the
bench's own decks run by hand with ``klu`` taken out of the ``.option`` line.

Offset of the drawn cell
------------------------

With the default solver, the previous drawing gave at tt over 30 samples an offset sigma of
3.82 mV, a mean of 9.9 mV, and a range failure in 23 samples. Without mismatch it was -3.6 mV at
the low held level (0.38 V) and 11.1 mV at the high one (0.96 V), against 0.0 mV on the
schematic. Two causes added up.

- Magic extracts the placed transistor cells one by one, then hands a net's whole junction area
  to one of its devices on top of their own areas. ``dp`` had 7.25 um2 of diffusion against
  4.35 um2 on ``dn``, and ``tn`` 12.2 um2 against its 9.9 um2. An extraction of the flattened
  cell gives each finger its own area.
- The wiring was not symmetric. ``ln`` had 3.5 fF to ``clk_b`` against 0.45 fF on ``lp``, ``fn``
  1.6 fF to ``strobe_late`` against 0.2 fF on ``fp``, and ``dp`` and ``dn`` differed by 1.4 fF to
  vdd. The clock buffers stood at one end of the StrongARM rows.

The latch is very sensitive to this. Dropping the 3.1 fF of extra ``ln`` to ``clk_b`` from the
netlist moved the offset at 0.96 V by 5 mV, and at ss_cold ``ln`` started 70 mV below ``lp``
when the tails turned on.

Each step below is a nominal offset (no mismatch) at tt, low and high held level, no KLU.

================================================================ ===============
change                                                           offset, mV
================================================================ ===============
previous drawing                                                 -3.6 / 11.1
flat extraction (signoff's own) of the same drawing              -5.7 / 7.7
flat GDS; StrongARM rows mirrored about one axis, right half's   -1.58 / 0.47
sources and drains swapped; pairs in rows of their own;
clock buffers back in the delay rows; mirrored lines
SR latch rows mirrored too                                       -1.80 / 0.42
drain lines of the pairs 15.2 and 16.7 um from the axis,          -1.69 / 1.36
outside the pairs
those lines 4.6 and 7.6 um from the axis, just outside the        -1.35 / -1.13
pairs; vss between every two tracks in the pairs' drain bands
second lines of ``clk_b``, ``tn``, ``tp`` as long as the first   -0.30 / -0.39
over the StrongARM
``clk`` inverter on the axis between the tail halves             -0.11 / 0.16
================================================================ ===============

Dropping one group of capacitors at a time from the netlist found each of these causes. On the
last drawing no remaining pair of nets differs by more than 0.7 fF, except ``inp`` and ``inn``
(70.8 and 61.0 fF), whose tracks run to the lines beside the rows and which change the offset by
less than 0.1 mV when dropped.

Decision time
-------------

The symmetric drawing did not make the StrongARM much faster. On the drawing as committed,
``signoff run signoff/comparator.toml`` gives 4.07 ns at tt and 5.88 ns at ss_hot, and at ss_cold
a bisection at 0.5 V is not a full level 8 ns after ``strobe``. The schematic gives 5.62 ns at its
slowest level at ss_cold (0.575 V). On an intermediate drawing, the comparisons with 1 mV of held
overdrive at ss_cold took 6.5 ns at 0.40 V, 7.7 ns at 0.475 V, 11.0 ns at 0.60 V and 5.0 ns at
0.80 V.

One comparison at 0.55 V and ss_cold (2 mV source step, about 1.1 mV held) takes 10.2 ns with the
drawn wiring. Dropping groups of wiring capacitance from the netlist gave:

==================================== ============== ====================
wiring dropped                       decision, ns   strobe to ``clk``, ns
==================================== ============== ====================
none                                 10.2           1.68
``fp``, ``fn``                       7.6            1.68
``clk``, ``clk_b``, strobe chain     8.8            0.89
SR latch nets                        9.4
``lp``, ``ln``                       9.6
``dp``, ``dn``                       9.8
``inp``, ``inn``                     9.8
``tp``                               10.0
all                                  5.2            0.89
==================================== ============== ====================

``fp`` and ``fn`` carry 29 fF each, of which 11 fF is to ``tp`` within the pfet pair's own
fingers and risers, and 10 fF to ground. Each stage of the strobe chain is about twice as slow as
on the schematic (0.10, 0.54, 0.30, 0.42, 0.19, 0.16 ns against 0.08, 0.31, 0.15, 0.23, 0.07,
0.08 ns from ``strobe`` to ``clk``), because neighbouring stages couple 4 to 5 fF. Keeping the
chain's lines three places apart took one coupling from 5.1 to 1.3 fF but left the whole chain
at 1.72 ns, so it was dropped.

At 0.55 V both pairs are weak, and the pfet path that carries the decision there has to lift
``fp`` and ``fn`` past the fold threshold. The drawn wiring adds about 60% to those nodes, and no
arrangement of the rows takes out more than a part of it. The row at ss_cold needs a faster
StrongARM in the schematic, which the layout cannot give.

Decision time over the held span at ss_cold
-------------------------------------------

To see where the drawn cell is slow, a copy of the ``comparator_speed`` bench with its reads moved
to 20 ns (bisection) and 24 ns (decisions) after ``strobe`` was run outside ``signoff`` on the
extracted cell. It prints each level's two decisions with 1 mV of held overdrive. The slowest
decision at each level, ss_cold:

===================== ====== ====== ====== ====== ====== ====== ====== ====== ======
held level, V         0.40   0.50   0.55   0.575  0.60   0.625  0.65   0.70   0.80
===================== ====== ====== ====== ====== ====== ====== ====== ====== ======
decision, ns          6.39   8.27   10.36  11.88  12.42  9.93   8.27   6.31   4.77
===================== ====== ====== ====== ====== ====== ====== ====== ====== ======

The schematic gives 5.62 ns at its slowest level (0.575 V) in the same corner. A probe of one
comparison at 0.60 V shows why. ``clk`` rises 1.2 ns after ``strobe``, and then ``tp`` has
reached only 0.92 V 0.75 ns later, because the pfet tail (4/0.5) charges the pair's sources and
well through a switch. With 0.60 V on their gates the pfets are barely on, the nfet pair
(0.57 V of gate drive) is weak too, and ``dp`` takes 2.6 ns to fall to 1.0 V.

We changed the netlist of the extracted cell (device sizes only, the drawn wiring kept) and ran
the copy of the bench at ss_cold:

============================================================ ======================
change                                                        slowest decision, ns
============================================================ ======================
none                                                          12.42 (0.60 V)
fold nfets ``MF1``, ``MF2`` low-Vt                            11.56
pfet tail 8/0.5                                               11.57
both                                                          10.25
low-Vt fold, tail 16/0.5                                      9.88
as above, nfet pair 32/0.5                                    8.91 (0.60 V)
pfet pair low-Vt (48/0.35), nothing else                      4.66 (0.80 V)
============================================================ ======================

Attempt: a low-Vt pfet pair
---------------------------

The low-Vt pfet pair was drawn (``pfet_01v8_lvt`` at the same 6/0.35 fingers, dummies too). DRC,
LVS and the extraction passed, and ``signoff run signoff/comparator.toml`` met its row: 3.22 ns at
tt, 4.66 ns at ss_cold and 4.80 ns at ss_hot, flat within 0.5 ns over the held span. The
comparator bench on that extracted cell failed on offset instead. At tt, over 29 samples (one
fell outside the bisection range), the offset at the low held level (0.38 V) had a sigma of
5.83 mV against 2.60 mV at the high one, and 5.62 mV on the schematic with the same pair. The
regular pair gives 1.97 mV there on the drawn cell. At ss_cold 9 of 30 samples had bisection
trials still undecided 5 ns after ``strobe``, where the bench reads them.

At the low level the low-Vt pair is far into strong inversion, and its tail, a switch, gives it
most current exactly there. Sizes tried on the schematic (S) and on the extracted netlist with
the drawn wiring kept (X), offset sigma at the low level over 30 samples:

====================================================== ========== ============================
pair and tail                                          offset, mV decisions at ss_cold (X)
====================================================== ========== ============================
48/0.35, tail 4/0.5                                    5.62 S     4.66 ns; 9 of 30 samples
                                                       5.83 X     undecided in the bisection
48/0.5, tail 4/0.5                                     2.99 S     5.22 ns
48/0.5, tail 4/1                                       4.78 S
48/0.5, tail 16/0.5                                    4.89 S     3.80 ns; 7 of 30 undecided
                                                       3.87 X at ss_cold
72/0.5, tail 4/0.5                                     2.66 S     5.58 ns; all 30 undecided
                                                       4.00 X
72/0.5, tail 8/0.5                                     4.61 X     7 of 30 undecided
72/0.5, tail 8/0.5, latch 4/0.15 both types            3.43 S     4.44 ns; 6 of 30 undecided
                                                       4.69 X
96/0.5, tail 8/0.5, latch 4/0.15 both types            3.24 S     4.62 ns
====================================================== ========== ============================

More tail current makes the decisions faster and the low-level offset worse, and no size met
the plan's 3 mV on the extracted netlist with every sample decided. The undecided trials come
from the latch's regeneration time constant. From decision time against overdrive at ss_cold (one
mismatch sample) it is 0.41 to 0.49 ns at 0.4 V and 0.25 to 0.46 ns at 0.8 V; the bisection's
last steps put a trial within a few tens of uV of the flip point, which then needs more than the
5 ns. A 4/0.15 latch nfet in place of 2/0.3 took the constant to 0.26 and 0.16 ns; the nfet tail
made no difference at 0.4 V.

The drawing was taken back to the regular pair. A tail that carries a set current, taken from
the bias cell, would give the pair the same current at every held level, so that the speed at
ss_cold and the offset at the low level no longer trade against each other. It needs a bias
port on the comparator.

The comparator bench on the drawn cell
--------------------------------------

The whole-IP comparator bench on the extracted cell (regular pair, symmetric drawing) at tt met
both rows: offset sigma 2.94 mV over 30 samples (1.91 mV at the low level, 2.48 mV at the high
one), no range failures, share factor 0.969, input capacitance 262 to 268 fF. At ss_cold every
sample failed. Decisions at 0.4 V take 6.0 to 6.4 ns with 1 mV, after the bench's read 5 ns after
``strobe``, so the bisection reads the latch's previous state and walks off its range.

The calibration bench at ss_cold with the extracted comparator ended on the best code at lscale
0.9, 1.0 and 1.1 (codes 9, 6 and 4, no loss, search 0.42 to 0.76 us), with 183 to 238 s of CPU a
run. Its held levels (0.46 to 0.50 V) differ by more than the bisection's last steps, so the slow
decisions there were still made in time.

The drawn cell in the whole-IP benches
--------------------------------------

With the comparator's layout and extracted keys added to both variants' configurations, ``signoff
run`` was run once on each (working tree of this change, not committed in that form).
signoff/dubla_se.toml gave SIGNOFF PASS, 2,596 s of CPU. signoff/dubla.toml failed, 8,019 s of
CPU. At tt and ff_cold the comparator bench met its rows, with an offset sigma of 2.89 and
2.79 mV and no range failures, and up to 11.1 and 16.5 s of CPU a sample. At ss_hot and ss_cold
it failed in all 60 samples, because the bisections read the latch before it has decided. The
model bench, which bisects the transistor comparator's offset in the same way, failed in 24 of
its 120 runs at ss_cold. That left four model rows unmeasured at ss_cold and the bank weight
fault without a passing row to catch it. The calibration and modes rows were met at every corner
with the drawn comparator.

Both variants therefore keep the comparator's schematic until the drawn cell decides within the
benches' 5 ns. signoff/comparator.toml judges the drawn cell. Its row stays open in the pending
list, and the use of the drawn cell in the whole-IP benches with it.

Compact outline
---------------

The cell was then drawn again with a compact outline, in three steps. The decision times at
ss_cold below come from the copy of the ``comparator_speed`` bench with later reads (20 and 24 ns
after ``strobe``), the slowest decision at 0.60 V, where every drawing was slowest.

============================================================ ========== ================
step                                                         ss_cold,   outline, um
                                                             0.60 V
============================================================ ========== ================
previous drawing                                             12.42 ns   408.5 x 304.8
lower four rows' bands packed (nets that do not overlap      12.25 ns   253.4 x 240.2
share a track), holds in two rows of five beside the rows
StrongARM pfet row below its nfet row                        11.88 ns   253.4 x 240.2
holds in two columns of five, units turned a quarter         11.88 ns   150.7 x 218.2
============================================================ ========== ================

Packing took the strobe chain's stages from 11.9 to 14.8 fF down to 9.2 to 11.1 fF and ``inp``
and ``inn`` from 72.5 and 62.2 fF to 64.4 and 54.2 fF. Moving the pfet row took ``fp`` and
``fn`` from 29.6 to 27.6 fF, and ``tn`` from 24.2 to 30.3 fF. On the last drawing the slowest
decision at ss_cold with later reads is 11.88 ns (0.60 V); 6.15 ns at 0.40 V, 4.69 ns at 0.80 V.

Wiring that sets the decision
-----------------------------

At 0.60 V and ss_cold, with the pfet row moved (11.88 ns), dropping groups of wiring from the
extracted netlist gave:

====================================================== ============
wiring dropped                                         decision, ns
====================================================== ============
none                                                   11.88
``fp``, ``fn``                                         9.21
``fp``, ``fn`` and the clocks and strobe chain         8.57
``fp``, ``fn``, ``dp``, ``dn``, ``lp``, ``ln``         6.60
those and the clocks and strobe chain                  6.11
all                                                    5.01
only ``fp`` and ``fn`` to ``tp`` (10.9 fF each)         12.48
only those six nets to ``vss``                         9.37
only those six nets to each other and the clocks       9.56
====================================================== ============

The coupling from ``tp`` helps: ``tp`` rises as the pfet tail turns on and lifts both fold nodes
towards the fold threshold. Most of it lies in the pair's own contact columns over their well,
which is on ``tp``. A probe of one comparison (about 1 mV, on the denser drawing of the next
section) shows where the time goes. ``clk`` is up 1.05 ns after ``strobe`` (0.57 ns without
wiring), and ``dp`` and ``dn`` are down to 1.0 V 2.2 ns later. ``fp`` and ``fn`` reach 0.6 V only
3.4 to 3.9 ns after that, and ``ln`` falls 4.9 ns after ``dp``. Until the fold arrives, the weak
nfet pair alone builds the difference.

Denser StrongARM bands
----------------------

Tracks 0.76 um apart in the StrongARM's bands (in place of 1.14 um) and no ``vss`` between the
tracks of the pairs' drain bands took ``fp`` and ``fn`` to 24 fF and the decision at 0.60 V to
10.97 ns. Dropping the ``vss`` tracks between crossing pairs in the latch bands too gave 23.7 fF
and 10.84 ns. Both broke the symmetry. The nominal offsets at tt below are from the extracted
netlist with the stronger sizes of the next section (pair 32/0.5, tails 8/0.5 and 4/1).

================================================================ ================ ==========
drain and gate bands of the pairs                                offset low /     ss_cold,
                                                                 high, mV         ns
================================================================ ================ ==========
no ``vss`` tracks at all                                         -4.36 / -0.39    7.89
``vss`` back between crossing pairs of the latch bands            -1.43 / 0.04     7.94
``vss`` A B A' B' ``vss``                                        1.58 / -0.53     8.11
``vss`` A B ``vss`` B' A' ``vss``                                0.12 / -0.10     8.34
================================================================ ================ ==========

The decision times are the slowest of 0.55 to 0.625 V. The last arrangement gives each net of a
pair one ``vss`` neighbour and two of the other net, and the same length of metal2. With the
kit's sizes it was 11.5 ns at 0.60 V, but the comparator bench then had a range failure without
mismatch and took 58 s of CPU a run, and one mismatch sample at tt fell outside the bisection
range. The drawing keeps the 1.14 um tracks with ``vss`` between every two.

Device sizes
------------

Sizes were changed in the extracted netlist (wiring kept) and in the schematic netlist together,
so that the offsets below compare like with like. Decision times are at ss_cold with later
reads, for 0.50 to 0.70 V unless one level is named. The offsets are the sigma of the comparator
bench's ``offset_mv`` over 30 samples at tt, with the low level's in brackets. The schematic gives
2.78 mV (2.06 mV).

On the drawing with denser bands (10.84 ns at 0.60 V with the kit's sizes):

============================================================== ================ ===============
change                                                         decision, ns     offset, mV
                                                                                (schematic)
============================================================== ================ ===============
fold ``MF1``, ``MF2`` low-Vt 4/0.5                             9.76 (0.60 V)    2.94 (2.34)
pfet tail 8/0.5                                                9.72 (0.60 V)    2.89 (2.29)
both                                                           8.62 at 0.625 V  3.07 (2.58)
both, nfet tail 4/1                                            7.96
both, nfet pair 32/0.5                                         8.07 (0.60 V)
low-Vt fold, pfet tail 16/0.5                                  8.34 at 0.625 V
latch nfets 4/0.15, or 2/0.15, or latch nfets and pfets 4/0.15 10.73 to 11.24
low-Vt fold, nfet pair 32/0.5                                                   2.66 (2.35)
low-Vt fold, pair 32/0.5, nfet tail 4/1                        8.20 at 0.575 V  2.70 (2.33)
low-Vt fold, pair 32/0.5, tails 8/0.5 and 4/1                  7.02 at 0.575 V  2.88 (2.62)
as above, fold 8/1                                             8.82 at 0.575 V  2.63 (2.34)
regular fold, pair 32/0.5, tails 8/0.5 and 4/1                 7.81 at 0.575 V  2.60 (2.31)
============================================================== ================ ===============

The latch sizes do not matter at 0.60 V, because the decision waits for the input pairs and
not for the regeneration. The pair at 32/0.5 raises the input capacitance to 258 to 265 fF on
the schematic (share factor 0.973 at tt, 0.969 at ff_cold), and to 334 to 342 fF on the extracted
denser drawing (share factor 0.960 to 0.963).

On the extracted cells the same sizes lost their offset margin:

============================================================== ================ ===============
drawing and sizes                                              decision, ns     offset, mV
                                                                                (extracted)
============================================================== ================ ===============
denser bands, regular fold, pair 32/0.5, tails 8/0.5 and 4/1   8.34             3.53 (2.61);
                                                                                one range
                                                                                failure, up to
                                                                                63 s a run
this drawing, low-Vt fold, pair 32/0.5, tails 8/0.5 and 4/1    7.70 at 0.575 V  3.43 (2.86)
as above, latch pfets 4/0.3                                    7.95 at 0.60 V   3.43 (2.87)
this drawing, regular fold, pair 32/0.5, tails 8/0.5 and 4/1   8.57 at 0.575 V
============================================================== ================ ===============

So the row at ss_cold can be met with the low-Vt fold, the wider nfet pair and both tails
stronger, but then the offset sigma at tt is 3.4 mV, above the plan's 3 mV (within the
specification's 5 mV). The drawing and the schematic keep the kit's previous sizes.

Mismatch samples and the drawing
--------------------------------

The comparator bench at tt gave these offset sigmas on the extracted cells, with the kit's
sizes: 2.94 mV (1.91 mV low) on the previous drawing, 3.63 mV over 29 samples on the packed
drawing with the holds in two rows (one run stopped with "the capacitance run at low gave no
charge"), and 3.38 mV (2.42 mV low, 2.92 mV high) on this drawing. The seeds are the same, but
sample by sample the offsets of the previous drawing and of this one are unrelated (their
differences have a sigma of 3.1 mV at the low level and 3.5 mV at the high one), because the
mismatch draws go to the devices in the order of the extracted netlist, which changes with the
drawing. The same extracted netlist of this drawing with its transistor lines in another order
gave 3.54 mV (2.07 mV low, 3.25 mV high) and one range failure, again with unrelated offsets
sample by sample. With 30 samples a sigma is known to about 13%, so a drawing can move the
figure by that much with no change in its matching.

The comparator bench on this drawing
------------------------------------

With the comparator's layout and extracted keys added to signoff/dubla.toml for the run (not
committed in that form), ``signoff sim signoff/dubla.toml comparator`` gave:

======== ===================================================================================
corner   result
======== ===================================================================================
tt       offset sigma 3.38 mV (2.42 mV low, 2.92 mV high), no range failures, share factor
         0.972 to 0.974, input capacitance 255 to 260 fF, 9.0 to 31.1 s of CPU a run
ss_cold  29 of 30 samples failed: decisions at 0.40 V take about 6.2 ns with 1 mV, and the
         bisection reads the latch 5 ns after ``strobe``; one sample (0.83 mV) passed, and one
         run was stopped after 13 minutes of CPU
ss_hot   every sample failed, in bisections at 0.79 V or 0.29 V not decided 5 ns after
         ``strobe``; two runs were stopped after about 4.5 minutes of CPU
======== ===================================================================================
