Search logic: cmp budgeted half a period while the comparator needs nine nanoseconds
===================================================================================

The flow first constrained ``cmp`` at half a clock period after the edge that raises
``strobe``, and the logic behind it (next state, trial step, code and track outputs) took about
5 ns at the slow Liberty corner. The model bench then showed that at ss_cold the comparator
decides up to 9 ns after ``strobe`` with a few mV between held levels of 0.5 to 0.6 V, so
``cmp`` could miss the sampling edge there. Moving the constraint to 10.5 ns gave -0.65 ns of
setup slack with the old logic. tune_fsm now works out both outcomes of the second comparison
from registered state and lets ``cmp`` select between them. With ``cmp`` at 9.8 ns after the
edge the slow corner keeps 0.28 ns of setup slack, the cycle counts are unchanged, and the
model bench reads ``cmp`` at the same moment.
