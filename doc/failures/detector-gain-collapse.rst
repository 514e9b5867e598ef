Detector gain stage gain near 1.6
=================================

In the first cut the gain stage had 19 kohm loads on both drains and a
20/0.15 pair. The transient at 100 mV a side gave a gain of 1.6 from the
filtered level to the held level, about 10 mV/dB. A DC sweep of the input
difference with an 80/0.15 pair still gave only 3.0 at the load and 2.5 at
vdet, and showed the rectifier-side drain falling to within 35 mV of its
source at 150 mV of input, out of saturation.

The drain of M14 now goes straight to vdd (only the replica-side drain
carries the output), the pair is 80/0.5 for more gm at 40 uA, and the
degeneration is about 1 kohm. The same sweep then gave 4.4 at vdet near
zero input.
