Comparator: wrong decisions at 1.3 V with a minimum-length tail
===============================================================

After the N tail was widened to 8/0.15 together with the pairs, the range check failed at 1.3 V
in the typical netlist at ss_cold. With hold 2 5 mV above hold 1, ``cmp`` came out 1, and with
hold 2 5 mV below it came out 0, so the decision was inverted. ``fn1`` and ``fn2`` fell within
1 ps of each other. The wide tail let the pair run with its sources near ground, so 1.3 V on the
gates put it deep in strong inversion, where we estimate its gain from input to ``fn`` at about
1.5. The small residual asymmetry of the latch then won. We gave both tails a long channel (nfet
2/0.5, pfet 4/0.5), which limits the current and keeps the pairs at a moderate overdrive. The
time difference grew threefold and the range check passed in the typical netlist at every
corner.

The mismatch runs then failed the range check (15 mV) in one sample at ff_cold and in a few at
ss_cold. A bisection of the failing ff_cold sample at 1.3 V gave 14.5 mV of offset, against
6.7 mV at 0.8 V, so the gain at 1.3 V was still too low to hide the release and latch devices.
An N tail of 1/1 brought that sample to 6.6 mV at 1.3 V and 3.7 mV at 0.8 V. A pfet tail of 2/1
did not help at 0.8 V, so the pfet tail stays at 4/0.5.
