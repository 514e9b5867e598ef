Detector slope lost to slow settling at ss_cold
===============================================

With a larger gain stage the slope at ss_cold stayed near 25 mV/dB in the
bench, while a run with a plain 4.4 pF load and 60 ns steps gave 44 mV/dB
from the same circuit. The bench waveforms showed rect still moving 20 ns
after the 0.5 dB step and the gain node after 60 ns, with a time constant
near 20 ns. The hold-1 levels were read before they had settled, so the
slope came out low, and settle_ns was 40 to 60 ns.

Two poles were to blame. At ss_cold the rectifier sink carried only
2.3 uA, so nVT / I was about 12 kohm against C1, C3 and the gates of a
wide gain pair. An AC run from outp to the gain node also showed the gain
from filt to the gain node falling from 4.7 at DC to 4.2 at 10 MHz, which
we put down to R4 against the drains and gate overlaps of both pairs.

The rectifier sinks now carry 15 uA at tt, C1 and C3 are 72 fF instead of
0.2 and 0.29 pF, R1 is 3.9 kohm, and the degenerated pair is 20/0.5
instead of 80/0.5. The bench then gave 41 mV/dB and 23.5 ns at ss_cold.
