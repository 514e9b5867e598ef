Core sleep current after a short sleep
======================================

With only the divider header off in sleep, vcas fell through RC2 and CCAS
with a time constant of about 0.25 us, and the cascodes kept conducting
while it fell. After the 0.3 us sleep of benches/wake.sp the core still drew
0.17 uA at tt and 0.15 to 0.18 uA at the other corners (schematic), against
1.7 nA after the 20 us sleep. The whole IP has 0.1 uA at tt.

M8 (1/0.15) now grounds vcas while en is low. The cascodes are off within a
few ns and the stack leaks 12 nA at tt after the short sleep, 2.6 nA after
the long one. On wake vcas recovers through RC1 in about 30 ns, well inside
the time the mirror takes.
