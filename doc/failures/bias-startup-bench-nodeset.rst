Start-up bench started from its nodeset
=======================================

The startup bench finds the final core current from an operating point
seeded with .nodeset on the loop nodes, then runs the transient with uic.
ngspice also loads nodesets as initial conditions under uic, so the first
transient began with vgn at 0.75 V and a half-started loop. That hid the
stuck state of bias-startup-stuck.rst at tt, where the bench had passed.

The nodeset values are now parameters, set to zero with alterparam and
reset before the transient. The waveform was checked to begin at 0 V on
vgn, vgp and kick.
