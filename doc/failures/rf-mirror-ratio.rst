Core current 30% above the mirror ratio
=======================================

With the cascode gates tied to vdd, M1 sits at about 1.0 to 1.2 V of Vds while the diode-connected M3 sits at its own Vgs (0.73 V). Channel-length modulation at L 0.15 um is strong. An operating-point test with a copy of the diode device held at 1.2 V drew 3.1 to 3.3 mA for 2.4 mA in the diode, which would have pushed the core past 6 mA against the 4.8 mA budget.

We now feed the cascode gates from a res_high_po divider (about 18 kohm over 132 kohm, decoupled by a 1.85 pF MIM) at 0.88 vdd. M1 then sees about the Vds of M3, and the operating point gives 2.33 mA a side at tt for 120 uA in. The divider costs 11 uA.
