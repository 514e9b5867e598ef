Logic leakage: the figure was ngspice's gmin
=============================================

The first run of ``benches/fsm_leakage.py`` on the start-up tune_fsm of main at 5606647 (193
cells) read 1.97 nA at tt and 1.41 nA at ss_cold, both well above the Liberty sums of 0.38
and 0.08 nA. A single off nfet_01v8 of the inverter (0.65 by 0.15 um, 1.8 V on the drain) read
1.81 pA at -40 C and 1.94 pA at 27 C, so the current hardly moved with temperature. That is
ngspice's default gmin of 1 pS, which it places across every junction of a BSIM4 device, at
1.8 V. With gmin at 1e-15 the same device reads 0.012 and 0.14 pA, and with 1e-18 it reads
0.010 and 0.14 pA.

The deck now sets ``.option gmin=1e-18``. The whole netlist then reads 0.51 nA at tt and
0.137 nA at ss_cold, where gmin at 1e-15 gives 0.139 nA. ss_cold and ff_cold now need
gmin stepping to reach the operating point, which the bench prints as ``op_method``.
