Model bench: the comparator's offset went into the hold path with the wrong sign
===============================================================================

The comparator bench reports the offset as the excess on hold 1, the plus input with ``swap``
low, that it takes to flip ``cmp``. The hold path of the Icarus search adds its offset to the
plus input, so the same number means the opposite comparator. The first runs of the model bench,
the CI run of c5ed3d1 among them, passed the figure straight through, so each sample was searched
with its offset mirrored. The bench now passes the offset negated. The CI run of fc754c9, with the fix, gave the same
search figures in every sample, because the swap turns an offset of either sign into the same tie.
