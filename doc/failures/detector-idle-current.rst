Detector current with det_en low
================================

The first cut drew 0.35 to 0.70 uA from vdd and idet with det_en low, read
50 to 100 ns after the enable fell. No branch was conducting. The
followers M8 to M11 had their gates at vdd, so once the sinks turned off
they kept charging rect, repl and the filter capacitors toward vdd - Vth.
In weak inversion that current only falls as C nVT / t, about 0.2 uA per
side for 0.5 pF at 75 ns, which matches the figure and its drop at cold.

We put every analog branch on vdd_sw behind the header M20. On its own the
header brought the figure to a few nA. Adding the tail reference R5 gave a
path that pulls vdd_sw down slowly after the header opens, and the figure
rose again to 20 to 70 nA, most likely because the header's drain junction
to its n-well is recharged from vdd while vdd_sw falls. M25 now grounds vdd_sw as soon as
det_en is low, so the fall takes a few ns. The bench then reads 0.04 nA at
ss_cold to 11 nA at ss_hot, which is the header's leakage.

Note that M25 leaves the followers on with their drains and sources at
ground, so their gate capacitance on outp and outn in receive is that of
an inverted channel. The rf bench at tt moved by 1 MHz at code 8 (1.8878
against 1.889 GHz), with gain and S11 unchanged to 0.1 dB.
