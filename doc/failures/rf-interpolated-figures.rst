RF bench: figures at 1.9 GHz read between two sweep points
=========================================================

The rf bench swept 100 points a decade from 99.71 MHz and read S11, the gain and the gain used
for the noise figure at 1.9 GHz by a straight line between the two nearest points. Its comment
said the start put 1.9 GHz on the grid, but ngspice 45 spreads floor(100*decades) steps evenly
between start and stop rather than stepping by 10^(1/100) from the start, so the points fell at
1.8678 and 1.9114 GHz. Near the input's series resonance S11 turns by tens of degrees across that
step, and the chord between the two points cuts inside the curve: S11 read better than it was,
and the interpolated gain read low, which pushed the noise figure up.

The bench now places its sweep so that 1.9 GHz is a point (start 1.9 GHz / 10^1.28, a span of
2.01 decades and 10^-8 more, which keeps the step count at 201 despite rounding). The noise
analysis steps by exactly 10^(1/50) from its start, unlike the AC sweep, so its nine points from
1.9 GHz / 10^0.08 all fall on the AC grid. The measure that reads a figure at a frequency now
refuses any frequency that is not a point of the run, and a test case with a series RLC tuned
between two grid points checks both the refusal and the exact value. ngspice's own S-parameter
analysis at 1.9 GHz (the sp_check bench) gives the same worst-code S11 as the rf bench to 0.0001 dB
at all four corners. CPU time is unchanged, because no run was added.

======= ====================== ==================== ===================== ===================
corner  S11, interpolated (dB) S11, at 1.9 GHz (dB) NF, interpolated (dB) NF, at 1.9 GHz (dB)
======= ====================== ==================== ===================== ===================
tt      -11.67                 -11.57               1.48                  1.36
ss_hot  -11.43                 -11.33               1.94                  1.80
ss_cold -11.07                 -10.97               1.38                  1.27
ff_cold -12.82                 -12.75               0.99                  0.89
======= ====================== ==================== ===================== ===================

All figures are the worst code, on the extracted core and bank.
