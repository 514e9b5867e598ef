Search levels: a good levels file refused, a garbled one read
=============================================================

The first version of ``benches/search_levels.sv`` read the levels file with ``$fscanf`` until
``$feof``. In Icarus 13, ``$fscanf`` returns 0 rather than EOF once only the last newline is
left, so every good file stopped the run with "level 16 is not a number". We now read the file
line by line with ``$fgets`` and skip blank lines. A plain ``%f`` also read ``0.79O000`` as
0.79 and carried on, so each line is scanned once more with ``%f%s`` and refused when anything
follows the number. ``tests/test_logic.py`` keeps the short, long, garbled and missing files as
cases that must fail.
