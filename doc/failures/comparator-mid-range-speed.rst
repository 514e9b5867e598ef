Comparator: slow decisions between the two pairs' ranges at ss_cold
===================================================================

The model bench measures the comparator's offset at each sample's best held level, which at
ss_cold lies between 0.49 and 0.59 V. There neither input pair was strong: the nfet pair needs
about 0.65 V at ss_cold and the pfet pair's folded path weakens above 0.5 V. With 50 mV between
the holds the decision took 8.5 ns at 0.55 V and 10 ns at 0.60 V, and up to 15 ns with 5 mV. The
comparator bench never saw it, because it bisects only at the two ends of each corner's levels.

We tried three fixes at ss_cold, each on the same netlist. Low-Vt nfets in the nfet pair bring
0.55 to 0.8 V down to 2.3 to 4.8 ns, but 0.5 V stays at 5.7 ns. Low-Vt pfets in the pfet pair as
well gave 2.2 ns everywhere, but the offset sigma at the low held level rose to 6.7 mV at ss_hot,
over the 5 mV limit. A 16/0.5 pfet tail on top of the low-Vt nfet pair gave 4.7 to 4.9 ns at 0.5
to 0.55 V, but sigma 3.2 mV, and the first strobe after a track still took over 5.5 ns at 0.59 V
with a few mV. We kept the low-Vt nfet pair alone (sigma 2.4 to 2.6 mV) and moved the logic's
budget for ``cmp`` instead (doc/failures/logic-late-cmp.rst).
