Bias
====

The bias cell is a beta-multiplier constant-gm reference. M1 is the loop
diode (W/L 8/1) and M2 is four times wider with R1 (res_high_po, about
2.6 kohm) in its source, so the loop settles where gm of M1 is set by R1
alone. The pfet pair M3/M4 (48/2) closes the loop. We use L = 1 um on the
nfets so the square law holds well enough for the constant-gm relation, and
L = 2 um on every pfet so the mirror outputs hold their current as vdd
moves.

The schematic reads from left to right: the start-up branch, the loop, the
mirror outputs and the bias_ok chain. The outputs hang from one vgp line
below the loop's pfets, and the start-up pull-down M7 reaches vgp by label.

All outputs are copies of the loop pfet, on the shared gate vgp:

============  ============  ==================================================
Port          Current (tt)  Use
============  ============  ==================================================
ilna          133 uA        10/3 units (M8), into the diode M3 of lna_core
idet          10 uA         1/4 unit (M9), into the detector's diode
bias_ok       logic         high once the loop current passes its trip point
en            logic         high runs the cell, low is sleep (the header is off)
vdd, vss      supply
============  ============  ==================================================

Hand numbers
------------

With K = 4 the loop current is I = 2 / (mu Cox (W/L)1 R^2) (1 - 1/sqrt K)^2.
For (W/L)1 = 8 and mu Cox near 270 uA/V^2 this gives 40 uA at R1 near
2.6 kohm, and the netlisted R1 (W 0.69, L 3.5) lands there at tt. The
current goes as 1/(mu R^2), so it moves with temperature and the resistor
corner. In operating-point runs of the cell alone it was 82% of tt at
ss and -40 C, and 116% at ss and 85 C (both with nominal resistors).

The supply budget is 0.35 mA at tt. The operating point of the cell with
ilna and idet loaded gave 243 uA: 80 uA in the loop, 120 uA into ilna,
10 uA into idet, about 33 uA in the flag branch and under 1 uA in the
start-up branch. In that run ilna moved from 116.9 to 122.7 uA as vdd went
from 1.62 to 1.98 V (into a fixed 0.65 V), so the core current moves by
about 2.5% either way across supply.

That run was made with M8 at 3 units (120 uA). M8 is now 10/3 units, which
gives 133 uA and about 256 uA for the cell, because the extracted core
needed more gain at ss_cold (failures/rf-gain-margin.rst).

Start-up
--------

C1 ties vgp to vdd, so a rising supply leaves the pfets off and the loop in
its zero-current state. M5 (0.42/8) pulls the node kick up with about 1 uA,
and kick turns on M7 (0.42/4), which pulls vgp down until current flows in
the loop. Once vgn passes a threshold M6 (4/0.5) pulls kick to ground and M7
is off with Vgs = 0. M7 is deliberately weak, so it cannot hold the loop in
a state of its own (see failures/bias-startup-stuck.rst).

bias_ok
-------

M10 copies one loop unit (40 uA at tt) into R2 (about 51 kohm). The first
inverter (M11/M12) has a long, weak pfet, so it switches near the nfet
threshold (about 0.55 V) rather than at vdd/2. The flag therefore rises at
roughly 11 uA of flag current, 27% of the tt value, which stays below the
55% that the loop can fall to at ss and -40 C. C3 holds flag_b high while
vdd ramps, so bias_ok has no glitch while the supply is too low to bias the
inverters.

Sleep header
------------

The whole cell runs from a switched rail (vdd_sw) behind M15, a pfet header of 80/0.15 in 16 fingers that drops about 12 mV at tt. Every source of the loop, the mirror outputs, the start-up branch and the bias_ok chain sit on that rail, and so do C1 and C3. With en low, M16 pulls the rail to ground and M17 holds bias_ok low, so the start-up pfet M5 draws nothing and no node of the loop is left part-charged (design review case 26). M18/M19 make en_b from vdd, which stays on in sleep.

On wake the rail rises through the header within nanoseconds, much faster than the 0.2 us supply ramp of the start-up bench, and the loop starts again from zero through M5 and M7 as it does on the ramp. C1 and C3 sit on the rail, so its rise leaves the pfets off and flag_b high, as the supply ramp does. The rail must be fully discharged in sleep. With M16's drain left off the rail (the planted fault tests/faults/bias_header_pulldown_open.patch), the rail floats at about 0.4 V after a short sleep, flag_b is pulled below ground as the header closes, and bias_ok pulses high for a few ns at ss_hot and ss_cold. tune_fsm could take that pulse as a running bias, so the wake bench counts such pulses (row bias_ok_pulses) and the fault is caught there.

The wake bench (benches/wake.sp) runs the bias cell with the extracted core, the coils and the disabled detector through a 0.3 us and a 20 us sleep, with no RF and no logic, and prints each block's sleep current and the wake time after each sleep.

Results
-------

The startup bench (benches/startup.sp) ramps vdd from zero in 1 us with the
extracted lna_core, the coils and the disabled detector as load. The final
core current comes from an operating point of the same deck seeded in the
conducting state. Figures from the CI run of commit 7d6ec34, with ilna at
133 uA:

=========  ===========  ============  ==========  ============
Corner     icore_op_ma  icore_5us_ma  settle_us   bias_ok_us
=========  ===========  ============  ==========  ============
tt         5.212        5.212         0.317       0.072
ss_hot     4.635        4.635         0.588       0.293
ss_cold    3.035        3.035         0.558       0.282
ff_cold    6.400        6.400         0.125       -0.065
=========  ===========  ============  ==========  ============

A negative bias_ok_us means that the flag rose before the ramp ended. Note
that the core current at ss_cold is 58% of tt, which is the constant-gm
behaviour and not a start-up fault.

The deliberate fault tests/faults/bias_startup_open.patch moves the drain of
M7 to a floating net. Applied to a copy of the tree, the loop stayed dead at
tt and ss_cold (0.01 mA of core current at 5 us at ss_cold), no settle_us was
printed and the row failed at both corners.

Layout
------

The cell is drawn by layout/bias.tcl with the kit's device generators, and every wire is
a box in the script. It measures 139 um by 75 um (10,417 um2). The extraction gives 674 fF
of wiring capacitance in all, of which 42 fF is on ilna and 193 fF on vgp, against the 20 fF
and 10 fF that the schematic estimated before the layout existed.

The transistors sit in four rows. From the bottom they are the start-up and flag nfets
(M7, M6, M12, M14, M17, M19, M16), the loop's nfet pair, the small pfets (M5, M11, M13,
M18 and the header M15) and the loop's pfet pair with the output mirrors. Each row has its
nets on m3 tracks above and below it, and every contact column reaches its track through
its own m2 strip. The tracks run left into a channel of m4 risers, one for each net, which
joins the rows and carries the ports to the top edge. The three MIMs sit in the free corner
right of R2, linked to their risers on m5, and R1 and R2 stand at the right end of the nfet
rows. Each nfet row has a substrate tap strip on vss and each pfet row an nwell with an
n-tap strip on vdd, so the substrate has the one ground.

Matching works as follows:

- The nfet pair uses 4 um fingers at L = 1 um in the order B2 A1 B4 A1 B2 (A for M1, B for
  M2), with a shorted dummy finger at each end. All gates share one strap on vgn.
- The pfet pair uses 8 um fingers at L = 2 um as ABBA ABBA ABBA (A for M3, B for M4). On
  each side of it follow half of M9 (one 6 um finger), half of M8 (ten fingers) and half of
  M10 (three fingers), then a shorted dummy. Every copy of vgp is thus centred on the loop's
  own pair, and all gates share one strap on vgp.
- The mirror ratios are exact in drawn width: M8 160/48, M9 12/48 and M10 48/48 of M4.
- R1 is one two-stripe snake (l 1.25 in the generator, extracted as 3.49 um against 3.5 um)
  with a dummy stripe on vss on each side, so neither edge stripe sets the loop current
  alone. R2 is a four-stripe snake, extracted as 53.99 um.

The extraction names the resistors by their drawn width (res_high_po_0p69 for R1 and
res_high_po_0p35 for R2), so the extracted cell is simulated with those models, not with
the schematic's res_high_po. R1 changes by under 2%, and the loop current moves by 0.1%
in the bench below.

Its own configuration judges the drawn cell alone. The testbench (benches/bias.sp) ramps the
supply from zero in 1 us with en tied to it. It loads ilna with a copy of the core's mirror
(the diode M3, CVB, both gate resistors, the input devices' gates and the DC blocks) and
idet with the disabled detector input. As in the startup bench, the final current comes from
an operating point seeded in the conducting state. The figure is printed only when bias_ok
has risen and the current ends within 5% of that value. A loop that never starts
therefore leaves the row unmeasured, and the row fails. The configuration carries the
open start-up branch as a fault, which fails the row in this way. The plan's tt,
ss_hot and ss_cold are joined by ff_cold, because signoff requires both extremes of process
in a configuration.

The extracted column comes from signoff/bias.toml in the CI run of commit d877a6c (DRC in
Magic and KLayout clean, LVS matched), and the other columns from the same testbench on the
working tree before it, which gave the same extracted settling. Settling is counted from the
end of the ramp, and the schematic column is the same testbench run with --schematic. A negative bias_ok_us
means that the flag rose before the ramp ended.

=========  ==============  ===========  ====================  ====================
Corner     imirror_op_ua   bias_ok_us   settle_us, extracted  settle_us, schematic
=========  ==============  ===========  ====================  ====================
tt         138.5           0.106        0.236                 0.205
ss_hot     130.7           0.342        0.497                 0.449
ss_cold    92.3            0.334        0.442                 0.396
ff_cold    139.6           -0.041       0.053                 0.034
=========  ==============  ===========  ====================  ====================

With the extracted cell in place of its schematic, the IP's own startup and wake benches
at tt (the same CI run) give a bias settling of 0.346 us (0.319 us from the schematic) and a wake of 0.406 us
after the long sleep (0.389 us), with no bias_ok pulse.
