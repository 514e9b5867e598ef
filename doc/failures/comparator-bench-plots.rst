Comparator bench: control vectors lost between transient runs
=============================================================

The first bench kept the bisection limits in ``let`` vectors. Each ``tran`` makes a new current
plot, so a vector set after one run was not found after the next, and the loop quietly went on
with older values from the constant plot. Offsets from that version were wrong. The bench now
copies every measured value into a shell variable, returns to the ``const`` plot with
``setplot const`` and keeps all loop state there. An echo of the limits in each round showed
that the interval halves as it should.
