Comparator: track switch nearly off at mid-rail at ss_cold
==========================================================

With the complementary first stage working, the bench at ss_cold still failed at 0.8 V. Hold 2
was still 29 mV short of a 50 mV step after three cycles through 1 kohm, and a DC sweep of the transmission gate (nfet
10/0.15, pfet 20/0.15 with its well on the hold) gave 7.5 kohm at 0.8 V, against 300 ohm at tt.
At 1.62 V and -40 C the nfet sees 0.82 V of gate drive with 0.8 V of body bias and the pfet 0.8 V
against a threshold of about the same, so both are in weak inversion. Widening the gate would
only scale this. We replaced each track switch with an nfet whose gate is bootstrapped to
``vin`` + 0.85 vdd. It measures 50 to 110 ohm from 0.3 to 1.3 V at every corner. The bench now
starts with the switches on and boosted, and the swap run restarts hold 2's switch from off so
that the boost sequence itself is exercised.
