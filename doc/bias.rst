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
