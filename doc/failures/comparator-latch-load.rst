Comparator: StrongARM decided the same way for every input
==========================================================

The first cut drove the NAND SR latch straight from the StrongARM nodes ``ln`` and ``lp``. The
comparator gave the same ``cmp`` for inputs of -10 mV and +10 mV, with and without mismatch.
The cause was the latch state: the NAND inputs that load ``ln`` and ``lp`` sit at different
operating points depending on the last decision, so the two nodes saw unequal capacitance and
clock feedthrough (18 mV apart at the strobe edge). We put a small inverter on each StrongARM
node and drive the SR latch from the inverter outputs. Both inverters sit in the same state
during reset, so the loads are equal, and the comparator then followed the sign of the input.
