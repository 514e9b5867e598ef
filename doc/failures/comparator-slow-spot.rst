Comparator: slow decisions where the pfet pair hands over to the nfet pair
==========================================================================

The decision-time bench (``benches/comparator_speed.py``) bisects the flip point at every held
level of a corner in steps of 25 mV or less, then times one comparison with 1 mV of held
overdrive either way, with ``cmp`` starting at the wrong level. On the schematic with the
standard-Vt 34/0.5 pfet pair, ss_cold gave:

========= ============================
level, V  slower of the two, ns
========= ============================
0.40      4.2
0.50      6.0
0.525     7.1
0.55      8.3 (the bisection failed)
0.575     7.2
0.60      5.5
0.70      3.0
========= ============================

At 0.55 V three comparisons of the bisection were not a full level 8 ns after ``strobe``, so
the bench refused the level. Waveforms of one comparison at 0.55 V showed the cause. The
low-Vt nfet pair has about 0.54 V of gate-source voltage there, so ``dp`` and ``dn`` fall at
only 0.3 V/ns and the latch starts to regenerate about 4 ns after the tails turn on. The pfet
pair is weak as well (1.06 V of source-gate voltage at -40 C), and ``fp`` and ``fn`` had reached
only 0.35 to 0.5 V after 3 ns, still under the threshold of the fold devices, so the folded path
added nothing in time. At 0.40 V the same pfet pair drives ``fp`` and ``fn`` to 0.97 V in 2.5 ns.

We tried the following on the schematic at ss_cold. The first four decision times are from a
single comparison with a 0.5 mV source step (about 0.3 mV held), the offsets from the comparator
bench over 30 mismatch samples.

=============================== ===================== ================ ===================
change                          decision, ns          offset sigma,    kept
                                0.40 / 0.55 / 0.70 V  mV (low end)
=============================== ===================== ================ ===================
none                            4.2 / 8.0 / 3.2       2.41 (1.55)
low-Vt fold devices 4/0.5       4.1 / 7.2 / 3.1                        no, too little
low-Vt fold devices 8/0.5       4.5 / 9.1 / 3.3                        no, slower
low-Vt pfet pair 34/0.5         2.7 / 2.8 / 2.9       4.06 (3.78)      no, offset
low-Vt pfet pair 17/1           2.9 / 3.1 / 3.2       3.75 (3.45)      no, offset
pfet pair 48/0.35               3.9 / 5.7 / 3.2       2.43 (1.58)      yes
pfet pair 48/0.35, low-Vt fold  3.8 / 5.3 / 3.1       2.48 (2.10)      no, low end
=============================== ===================== ================ ===================

The low-Vt pfet pair is fastest, but its offset at the low held level, where it works alone,
is more than twice that of the standard pair of the same area (an earlier attempt had seen
6.7 mV at ss_hot the same way). At 0.55 V the standard pair is limited by its own gate voltage
and not by its tail (``tp`` stays within 10 mV of vdd), so its current follows W/L. A 48/0.35
pair has twice the W/L of 34/0.5 on the same 17 um2, so its threshold mismatch and gate
capacitance stay where they were. At the low end, where the tail sets the current, the wider
pair sits closer to weak inversion and keeps its gain over the fold and latch devices.

With the 48/0.35 pair, and the delay-chain inverters widened for the layout (which shortens the
schematic's delay from ``strobe`` to ``clk`` at ss_cold from 1.2 ns to 0.9 ns), the bench's
figures on the schematic are:

======== ================== ==================
corner   decision, ns       CPU of a run, s
======== ================== ==================
tt       2.32               40.1
ss_cold  5.89 (at 0.575 V)  29.4
ss_hot   3.33               30.9
======== ================== ==================

At 0.55 V and ss_cold the decision now takes 5.5 ns, and at 0.40 V 3.75 ns. The offset sigma over
30 samples on the schematic is 2.46 mV at tt, 2.45 mV at ss_cold, 2.52 mV at ss_hot and
2.46 mV at ff_cold, and no sample is late at 4 ns any more.
