Comparator bench: reset reloads the models
==========================================

The bench first changed dv with ``alterparam`` and ``reset`` before each transient, and took
13 to 14 s of CPU at tt. ``rusage`` showed each analysis taking about 0.25 s while the wall
time rose by about 0.6 s per run, because ``reset`` reparses the whole deck with the kit's model
files. The runs now change the PWL sources with ``alter @source[pwl]``, which needs no reset,
and reset only when the level changes (twice per run). A run takes 6 to 9 s. Note that ``reset``
also drops earlier ``alter`` commands and ``save`` lists, so both are repeated after it.
