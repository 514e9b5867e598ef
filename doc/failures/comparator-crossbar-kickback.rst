Comparator: crossbar resistance turned kickback into offset
===========================================================

With the StrongARM working, 30 mismatch samples at tt gave an offset sigma of 9 mV. Running
with mismatch in one group of devices at a time showed that the crossbar alone gave 8 to 10 mV.
At 1.0 V both devices of each crossbar gate were weak (the pfet saw body effect from its well at
vdd), the StrongARM kicked its inputs by about 140 mV when the tail turned on, and the inputs
recovered through mismatched resistances while the pair was integrating. We put each crossbar
pfet in its own n-well tied to its hold node, made the crossbar 6/12 um, and drove the tail
through a weak long-L inverter. The crossbar's share fell to 2.8 mV and the total to 3.2 mV, on the nfet-input version
at 1.0 V that came before the move to a pfet pair.
