Detector
========

The detector turns the RF amplitude on the tank into a DC level for the
comparator. Two nfet followers (M8, M9) have their gates on outp and outn
and share a source node (rect), so the node rides on whichever side is
higher and acts as a full-wave peak detector on C1. A replica pair (M10,
M11) with its gates at vdd carries the same current density with no RF, so
the difference between rect and repl is the rectified amplitude alone. Each
side goes through the same res_high_po and MIM low pass into the gain
stage, whose replica-side drain (gain) carries the output. A wide nfet
follower (M18) drives vdet and the comparator's hold capacitors.

Because both inputs of the gain stage see the same follower, filter and
supply, the stage's own offset shifts every code by the same amount, and
the search only compares codes.

The schematic reads from left to right: enable and header, the idet
mirror, the rectifier and the replica (drawn alike), the tail reference,
the gain stage and the output follower. The two gain pairs are mirror
images of each other around their shared load R4, and the bias lines nb
and nref reach the far sinks by label.

==========  =========  ====================================================
Port        Direction  Function
==========  =========  ====================================================
outp, outn  in         tank nodes, DC at vdd
det_en      in         high enables the detector, low turns every branch off
ibias       in         10 uA from the bias cell (idet) into the diode M7
vdet        out        level that rises with the RF amplitude
vdd, vss    supply
==========  =========  ====================================================

Gain stage
----------

Two nfet pairs share the load R4 (about 15 kohm). M21/M22 have no
degeneration and run in weak inversion, which gives the most gain for a
given drop across R4. They are fully steered once the rectified difference
passes roughly 150 mV, so a second pair M14/M15 (20/0.5) with 3.9 kohm of
degeneration between its two tails keeps the slope up to about 300 mV a
side. Against the rectifier's 7.5 mV/dB, the bench slope at tt implies a
gain of about 7 from the filtered difference to vdet.

The undegenerated pair is unequal on purpose: M21 (filt side) is 160/0.5
and M22 (the gain side) 60/0.5. In weak inversion the pair gives a gain of
(1 - p) / nVT for every volt that M22's share p of the tail drops across
R4. With equal halves p was 0.36 at the lowest held level (88 mV a side,
26 mV of rectified difference at ss_hot), and the stage held only
28.7 mV/dB there. The wider M21 takes p down to 0.17, and the tail
is doubled (M23 48/1) so that M22 carries the same current as before. The
drop across R4, and so every held level, stays within 20 mV of where it
was, while the gain per volt of drop rises by about 30%. At 300 mV a side
the pair is fully steered either way and the degenerated pair alone sets
the drop, so the high end hardly moves (1.152 V at ff_cold against 1.157 V
with equal halves). doc/failures/detector-low-level-slope.rst
gives the other attempts.

The tails are not mirrored from idet. In weak inversion the gain is the
drop I*R4 divided by a few nVT, and a constant-gm current times a
res_high_po resistor falls to under half its tt value at ss_cold, where
the first cut lost its slope. The tails therefore copy the current in R5
(about 60 kohm) into the diode M24, which is (vdd - Vgs) / R5, about 20 uA
at tt, and M23 carries twelve times that. That current is highest where
Vgs is low, so the drop across R4
varies far less over the corners, and the level at vdet moves less too
because the follower's Vgs and the load drop now partly cancel. The
followers' sinks (M12, M13) and the output follower's sink (M19) still
come from idet.

Enable
------

Every analog branch hangs from vdd_sw, which the header M20 (60/0.15)
connects to vdd while det_en is high. With det_en low, M20 is off, M25
grounds vdd_sw, M5 opens the idet path and M6 grounds the mirror gate.
What remains is the header's own leakage, 12 nA at ss_hot. See
failures/detector-idle-current.rst for why the header and M25 are needed.

Currents at tt by mirror ratio, detector enabled:

====================  =======
Branch                Current
====================  =======
rectifier sinks       2 x 15 uA
M21/M22 tail          240 uA
M14/M15 tails         2 x 30 uA
R5 and M24            20 uA
output follower       150 uA
idet diode            10 uA
====================  =======

The bench reads 488 uA from vdd and idet together at tt, 285 uA at
ss_cold and 582 uA at ff_cold. The detector is off in receive.

Hand numbers
------------

A follower rectifier moves by at most A/n for a peak amplitude A, and with
weak-inversion followers the rectified difference grows as
nVT ln I0(A/nVT). In runs with a plain capacitive load the filter output
moved by about 7.5 mV/dB at 100 mV a side and 28 mV/dB at 300 mV. A slope
of 30 mV/dB at vdet at 100 mV therefore needs a gain of 4 or more at every
corner, and the 300 mV case needs at least 1.1 where the stage is already
compressing.

C1 is small on purpose (72 fF). The 15 uA sink discharges it by up to
I / (2f C), about 55 mV, between peaks, and R1 with C3 and the pair gates
(about 2 ns) followed by the gain node takes the ripple far below the
budget. Settling is set by the peak detector (nVT / I against the rect
node), the gain node (R4 against the drains of both pairs and the M18
gate) and the follower into the hold capacitor. The comparator's track
switch adds its own resistance (see the last section).

Results
-------

benches/detector.sp drives outp and outn from a 1.9 GHz tone around vdd
through 250 ohm a side, takes idet from the real bias cell, and loads vdet
with the comparator cell. Both hold capacitors track for the first 150 ns,
then hold 1 alone. The tone steps from -0.5 dB to 0 dB to +0.5 dB around
100 mV a side, and all levels are read on hold 1. settle_ns is the time
after the 0.5 dB step until hold 1 stays within 1 mV of its final level.
The window is (3.8 / 0.96 + ripple) / slope. Idle is the supply and idet
current 50 to 100 ns after det_en falls. The last two columns repeat the
run around 300 mV a side.

Figures from ``make detector`` (``signoff sim signoff/dubla.toml detector`` at each corner, run with -j 3), the record in doc/records/detector.txt, on the extracted detector of commit 22d0ade with the StrongARM comparator's 10 to 12 pF holds on vdet, and the bench's track lines rising 5 ns after the start (doc/failures/detector-bench-boot-switch.rst):

=========  ======  =======  =====  ======  ======  ======  =======  ======  ========  ========
Corner     Cin fF  Level V  Slope  Ripple  Settle  Window  Idle uA  Active  Slope at  Level at
                            mV/dB  mV p-p  ns      dB               uA      300 mV    300 mV V
=========  ======  =======  =====  ======  ======  ======  =======  ======  ========  ========
tt         12.09   0.418    52.1   0.004   23.9    0.076   0.0073   488     37.3      0.967
ss_hot     12.15   0.311    39.1   0.003   28.3    0.101   0.0123   386     36.6      0.792
ss_cold    12.22   0.429    43.8   0.004   34.0    0.091   0.0006   285     19.0      0.802
ff_cold    11.77   0.581    65.6   0.007   20.5    0.060   0.0025   582     35.6      1.152
=========  ======  =======  =====  ======  ======  ======  =======  ======  ========  ========

The same bench on the extracted detector with equal halves (commit aa6e101) gave 46.5, 33.9, 41.4 and 61.7 mV/dB at 100 mV, 383 to 441 uA active, 11.4 nA idle at ss_hot, and 1.157 V at ff_cold around 300 mV a side. The unequal pair thus lowers the top of the range by 5 mV, and the slope at 300 mV falls by 1.0 (ss_cold) to 3.8 mV/dB (ss_hot).

The bench also turns the detector on at 50 ns with a steady tone, as the search logic does at the start of its bias wait, and prints the level's drift over one search step (6 cycles) after a 24-cycle wait. It is at most 0.0014 mV (ff_cold), so the detector itself is settled well before the search starts. The drift that the calibration bench saw came from the core's bias current (failures/search-bias-drift.rst).

Cin is taken from an AC run at 1.9 GHz with the detector on, on the
drawn detector with about 3 fF of wiring on each tap (see Layout). The
earlier record's 13.6 to 14.1 fF came from the schematic with a 5 fF wire
estimate on each tap.

Output range and open items
---------------------------

At 100 mV a side vdet sits between 0.31 V (ss_hot) and 0.58 V (ff_cold).
Around 300 mV a side it reaches 0.79 V to 1.15 V.

The slope at 300 mV a side is low at ss_cold (19.0 mV/dB). With a plain
4.4 pF load in place of the comparator it was 22 mV/dB in an earlier run,
so the gain stage itself compresses there (a gain of 0.8 where both pairs
are mostly steered, because the tail currents are lowest at ss_cold).
The LNA's gain is lowest at the ss corners, so they are the least likely
to see 300 mV a side. The comparator's track switches are now
bootstrapped nfets with 50 to 110 ohm over the whole output range, so
they no longer slow the settling near 0.8 V.

The (vdd - Vgs) / R5 tail current makes the gain depend on vdd. Over a
search this is common to both compared codes, and vdd is settled before
rst_n is released.

Layout
------

The detector is drawn by layout/detector.tcl, which places the kit's
generator devices and draws every wire as a box. It is 91.7 um by 69.5 um
(6,372 um2), and Magic extracts 384 fF of wiring capacitance in all.

.. image:: detector_layout.png

The devices sit in four rows, from the bottom: the followers, the L = 1 um
sinks, the gain stage, and the header with the enable pfets. Between the
rows run m3 tracks, one a net. Every source and drain finger has its via1
at the middle of the finger and an m2 column to its track, drains one way
and sources the other. The columns are placed so that no column crosses
another net's column in a channel. Gates are strapped on m1 along the pad
rows and rise or fall on m4 to their track. A substrate ring (vss)
surrounds the nfet rows, with tap strips along the two lower channels.

Matching:

- The follower row is M8, M10, M11, M9, mirror-symmetric about the axis,
  so the two followers and the replica pair share one centroid. Offset and
  supply drift are then common to rect and repl, and so to every code.
- M21 and M22 are cut into halves in the order ABBA about the axis (M21 in
  two halves of eight 10 um fingers, M22 in two of four 7.5 um fingers),
  with their tail M23 (six 8 um fingers) below them. M14 and M15 are single
  fingers in ABBA beside them, with M16 and M17 below the pair either side
  of M23.
- R1 and C1 sit beside the followers on the rect side and R2 and C2 next
  to them on the repl side, drawn alike. C3 and C4 sit on the right next to
  the filt and filt_r tracks.
- outp and outn enter on m4 from the bottom edge, 5.6 um either side of the
  axis, each 8.5 um long to its gate strap. They extract 3.1 fF and 3.0 fF.

R5 is drawn as one five-finger snake of the kit's generator. Drawn as five
12 um segments in series, it had eight more heads than the schematic's
single resistor, which raised R5, lowered the tail currents and moved vdet
up by 37 mV at tt. Magic counts each bend of the snake short, so fingers of
12.73 um extract as l = 60.01 um.

=============  ======  ==========================================
Port           Layer   Place
=============  ======  ==========================================
outp, outn     m4      bottom edge, 5.6 um either side of the axis
det_en, ibias  m3      left edge, on their tracks
vdet           m4      top edge, above the output follower
vdd            m4      top left corner
vss            m1      substrate ring
=============  ======  ==========================================

The largest wiring loads are vdd_sw (132 fF), vdet (58 fF), tail3
(52 fF) and gain (46 fF). The filter nodes carry 47 fF (filt) and 37 fF
(filt_r) beside their 72 fF MIMs, because the gate strap of the wider M21
is longer, and rect and repl about 20 fF each. Only the rect side steps
in a search, and its filter still settles well inside the three cycles
(see the track error below). Adding 20 fF to rect
in the schematic moved the held level by 0.5 mV at tt, so the rectifier's
level hardly depends on its wiring.

Sign-off of the drawn detector
------------------------------

signoff/detector.toml is a configuration of its own with DRC (Magic and
KLayout), LVS, extraction and one row. The row reads
benches/detector_slope.sp, which drives and biases the detector and loads
it with the comparator's holds as benches/detector.sp does. Bias cell and
comparator stay schematics. The previous code holds the corner's lowest
level (see below). At 250 ns the tone steps up 0.5 dB, hold 2 keeps the previous level and
hold 1 tracks the new one for exactly three clock cycles (36.2 ns) before
it opens. The slope is the difference of the two held levels over 0.5 dB
and must be 30 mV/dB or more. Hold 1 then tracks again until 450 ns, which
gives the settled slope and the track error (settled less tracked level)
for comparison. A failed measure prints no slope, so the row fails.

The configuration needs extremes of both processes, so it runs ff_cold as
well as tt, ss_hot and ss_cold. The previous code holds 88 mV a side, the
lowest level over both variants (the single-ended variant held 0.269 V at
ss_hot and lscale 1.1). Figures from the signoff run of
signoff/detector.toml on commit 22d0ade (DRC, LVS and extraction passed),
beside the same bench on the schematic:

=========  =========  =========  =========  =========  =========
Corner     Held       Slope      Slope      Settled    Track
           level V    mV/dB      mV/dB      slope      error mV
           (extr.)    (schem.)   (extr.)    (extr.)    (extr.)
=========  =========  =========  =========  =========  =========
tt         0.363      46.3       46.6       46.7       0.06
ss_hot     0.270      34.0       34.0       34.4       0.18
ss_cold    0.382      39.6       39.3       40.8       0.71
ff_cold    0.509      60.4       60.8       60.9       0.05
=========  =========  =========  =========  =========  =========

With the equal pair the extracted detector gave 40.6, 28.7, 36.2 and
55.6 mV/dB at the same levels (0.357, 0.269, 0.370 and 0.494 V), so the
unequal pair leaves the held levels within 15 mV and gives ss_hot 4 mV/dB
to spare. Extraction slows the step most at ss_cold, where hold 1 is
0.7 mV short of its settled level after three cycles.
