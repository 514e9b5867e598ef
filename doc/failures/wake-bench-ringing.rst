Sleep currents ringing in the wake bench
========================================

The first run of benches/wake.sp at tt printed -5.5 uA for the bias cell at
the end of the short sleep and -0.26 uA at the end of the long one. The
supply currents alternated in sign from one time step to the next, by 3 to
15 uA for the bias cell and about 1 uA for the core, while every node sat
still. This is trapezoidal integration ringing on the large capacitances
of both blocks once the step grows in sleep.

The bench now integrates with gear and averages each sleep current over
the last 50 ns before en rises. At tt and ss_hot the long-sleep figures of
the bias cell (6.8 and 14.3 nA) agree with an operating point of the
sleeping circuit within 1%.
