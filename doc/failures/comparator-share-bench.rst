Comparator bench: share factor above 1 and slow tracking were the bench
=======================================================================

The first bench read the held difference before the swap at 41.9 ns, while hold 2 was still
tracking, and after the swap at 66 ns. Hold 1 had opened at 2 ns and already carried the step
its switch leaves when it opens (about 3.5 mV in our runs), hold 2 had not. The first reading was
therefore low by one such step and the second was not, which gave share factors of 1.03 to 1.06.
The same step made a 50 mV move look like 46 mV after three cycles. The bench now reads both
differences in reset, after both holds have opened, and measures tracking as the distance of
hold 2 from the source while it still tracks. The share factor is 0.98 to 0.99 and the
tracking error under 1 uV.

The AC hold ratio of the first bench was not trusted either, and AC on a clocked circuit depends
on where the operating point happens to leave each switch. The bench now takes the input and
hold capacitances from the charge that ideal sources deliver for a 10 mV step, in reset and after
a decision.
