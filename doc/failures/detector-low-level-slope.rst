Detector slope at the lowest held level, ss_hot
===============================================

When the row's step moved down to 88 mV a side, the lowest level that the
single-ended variant holds, the extracted detector gave 28.7 mV/dB at
ss_hot (limit 30), with tt 40.6, ss_cold 36.2 and ff_cold 55.6 mV/dB.
There the rectified difference between filt and filt_r is only 26 mV at
ss_hot, against 35 mV at the cold corners, and M21/M22 (80/0.5 each)
split their 75 uA tail 64 to 36. In weak inversion the pair gives about
(1 - p) / nVT of gain for every volt that M22's share p drops across R4,
so the gain falls with VT at 85 C. More current does not help on its own,
because the held level is vdd_sw less the whole drop in R4 and the Vgs of
M18, and at ss_hot it sits only 30 mV above the comparator's held span
(0.24 V).

We tried the candidates on the schematic with the gain stage in DC: filt
was forced above filt_r by the rectified difference that the transient
gives at each corner for the step from 88 mV, and for 300 mV a side plus
0.5 dB. This reproduces the row within 1 to 3% and the top of the range
(1.151 V at ff_cold) within 1 mV, in a second instead of half a minute.
Slopes in mV/dB, levels in V:

==========================================  =====  ======  =======  =======  ========  =========
Change                                      tt     ss_hot  ss_cold  ff_cold  ss_hot    ff_cold
                                                                             level     at 300 mV
==========================================  =====  ======  =======  =======  ========  =========
none (80/0.5 pair, M23 24/1)                40.9   29.1    37.5     56.0     0.273     1.151
1. M23 30/1, 25% more tail                  47.0   31.7    43.8     65.6     0.178     1.147
2. R4 17 um instead of 14 um                46.6   31.3    43.8     64.7     0.168     1.135
2b. R4 17 um, M23 19/1 for the old level    40.2   28.1    37.4     56.3     0.269     1.138
3. nb sink 16/1 beside M23, pair 160/60     44.8   33.9    32.9     53.5     0.278     1.149
4. pair 160/60, M23 48/1                    46.9   34.3    40.5     61.3     0.275     1.146
==========================================  =====  ======  =======  =======  ========  =========

Attempts 1 and 2 raise the gain as expected but take the ss_hot level down
by about 100 mV, out of the comparator's span. With R4 larger and the tail
trimmed to give the old level back, the gain returns to what it was
(attempt 2b), since in weak inversion it depends on the drop and not on
R4. Attempt 3 is the tail that rises with temperature: idet doubles from
-40 C to 85 C at ss,
so a sink from nb adds current where it is needed. It met the row at
ss_hot, but idet halves at ss_cold, where the slope fell by 4.6 mV/dB to
32.9 mV/dB, too close to the limit. Halving the rectifier sinks (M12, M13
1.5/1), so that the followers run deeper in weak inversion, gave only
29.8 mV/dB at ss_hot in the transient.

Attempt 4 is the fix. M21 is 2.7 times as wide as M22, so at the lowest
held level M22 carries only a sixth of the tail, and M23 is doubled
so that M22's current, the drop across R4 and the held levels stay where
they were. At 300 mV a side the pair is fully steered in either case and
the degenerated pair alone sets the drop, so the top of the range does
not move. On the extracted detector the row now reads tt 46.6, ss_hot
34.0, ss_cold 39.3 and ff_cold 60.8 mV/dB, and the detector bench gives
1.152 V at ff_cold around 300 mV a side, 5 mV lower than the equal pair
on the same bench. The cost is 80 to 140 uA more while the detector is on.
