Three-port tests: the stand-in's bank did not switch in AC
==========================================================

The tests of the single-ended three-port run the rf_se bench on a passive stand-in (a balun, two
20 ohm resistors for the core, and a bank of four capacitors) and compare every S-parameter with a
nodal model of the same network. Code 0 agreed, and four cases disagreed at code 15 by up to 0.16
in S. They were kept as listed misses while the cause was open.

The stand-in switched its capacitors with ngspice's `sw` element. In ngspice 45 that element
conducts in the operating point and is open in AC whatever its control voltage, so every code of
the stand-in ran as code 0 in the bench's AC sweep. Code 8 disagreed too (0.095 in S), but no case
compared it with the nodal model, and the listed misses said wrongly that it agreed.

Each switch is now a B-source conductance of 1e6 S when its bit line is above half the supply and
1e-12 S otherwise, which the AC analysis linearises at the operating point. The three-port, the
two-port and the admittance-route cases run at codes 0, 8 and 15, and all of them pass
(tests/test_three_port.py, 56 cases).
