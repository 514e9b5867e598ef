Bank bit driver latched half on
===============================

In the first bank the pull-up resistors hung on the output of the first inverter of each bit, and the second inverter (the switch gate drive) was driven from that same node. At code 0 the operating point settled with the MSB gate line at 0.92 V. The half-on ground switches pulled the switch nodes down, the pull-up current dragged the off rail low, and that in turn held the gate line up. Codes 8 to 15 then tuned like codes 0 to 7 (f_code8 read 1.879 GHz against 1.879 GHz at code 0).

The cause is a feedback loop from the pull-up load back into the gate drive. We now drive the off rail from its own inverter on b0..b3 and build the gate drive from a separate pair of inverters, so the load on the off rail can no longer reach the switch gates. Since then the tuning curve is monotonic over all 16 codes at tt, and f_code0, f_code8 and f_code15 fall in order at every corner.
