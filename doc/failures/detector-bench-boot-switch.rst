Detector bench read a dead hold capacitor at ss_cold
====================================================

After the comparator's track switches became bootstrapped nfets, the detector bench failed at ss_cold: hold 1 sat at 0.13 V and never moved with the tone, so its settling measure found nothing. The bench held trk1 and trk2 high from time zero, so the operating point started the switches with their boot capacitors uncharged and their gates too low to conduct at ss_cold. The search logic never does this, since the track lines are low until the bias wait starts.

Fix: the bench raises trk1 and trk2 5 ns after the start, as the logic does. ss_cold then gave 41.0 mV/dB and 22 ns of settling.
