Bias start-up stuck at ss_cold
==============================

The first start-up device (M7) sat between vgp and vgn, 1/0.5 um, and
injected current from the pfet gate into the nfet diode. At ss, 1.62 V and
-40 C the startup bench ended with vgn at 0.57 V and vgp at 0.53 V, and the
core current at 0.09 mA against 2.74 mA in the operating point. M7 was still
on and held vgp close to vgn, while vgn stayed below the threshold at which
M6 pulls kick down, so the circuit rested in a third state of its own.

We moved M7 to pull vgp to ground and made it weak (0.42/4), and made M6
stronger (4/0.5). After the change the bench settled in 0.54 us at ss_cold,
and in 0.11 to 0.56 us at the other corners.
