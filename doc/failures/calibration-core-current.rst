Core current seemed never to settle during the search
=====================================================

The calibration bench first took the core current from the two load coils. Each step of the bank moves charge through those coils, so the current averaged over a few RF periods left the 5% band at every code change and the settling time came out at the end of the search, giving a search time near zero.

Fix: the core current is taken from the two degeneration coils, which carry the input pair's current and none of the bank's switching current, averaged over 20 RF periods.
