LNA core and cap bank
=====================

The RF path is a differential cascode common-source pair with inductive source degeneration, loaded by an LC tank that the 4-bit cap bank tunes. Each side has an input device M1 (nfet_01v8, 300 um, L 0.15 um) with its source on the on-chip coil Ls, and a cascode M2 (150 um) whose drain is the tank node (outp, outn). The gate sees the off-chip Lg through an on-chip MIM DC block. The real part of the input impedance is omega_T*Ls, so no resistor sits in the signal path. The load coil, the bank, the detector input and the mixer load (1 pF || 500 ohm differential) resonate at 1.9 GHz between codes 7 and 8.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - function
   * - lna_core
     - rfp, rfn
     - RF inputs after the off-chip Lg
   * - lna_core
     - outp, outn
     - cascode drains, DC at vdd through the load coil
   * - lna_core
     - sp, sn
     - input-pair sources, to Ls
   * - lna_core
     - ibias
     - 120 uA from the bias cell into the diode-connected M3
   * - cap_bank
     - outp, outn
     - tank nodes
   * - cap_bank
     - b0..b3
     - bank code, b3 the MSB, logic high switches the capacitors in
   * - both
     - vdd, vss
     - supply, 1.62 to 1.98 V

Bias
----

M3 is three 5 um fingers of the same device as M1 (60 fingers), so the mirror ratio is 1/20 by construction and 120 uA in gives 2.4 mA a side at equal Vds. Each gate gets its bias through about 18 kohm of res_high_po, and a 1.85 pF MIM on the mirror node shunts the noise of M3 and of the bias cell before it reaches the gates.

The cascode gates sit on their own node (vcas), set by a res_high_po divider to 0.88 vdd and held at RF ground by a 1.85 pF MIM. We did not tie them to vdd, because M1 would then sit at about 1.1 V of Vds against 0.73 V on M3, and at L 0.15 um channel-length modulation alone adds about 30% to the core current. At 0.88 vdd M1 sees about 0.72 V, close to M3. The operating point at tt gives 4.65 mA for the core (2.33 mA a side and 11 uA in the divider) with an ideal 120 uA into ibias, in a scratch operating-point run made while the bias cell was being designed. With the bias cell the operating point gives 4.73 mA at tt (startup bench, CI run of commit 26900b9).

How the sizes were found
------------------------

We started from the current (2.4 mA a side) and picked the width for the input. The operating point at 300 um and 2.32 mA gives gm of 33 mS and a Cgg of 0.21 pF. The Lg that tunes the input (below) implies about 0.41 pF at the gate, about twice Cgg. We have not broken the difference down further. With that capacitance the effective omega_T is gm/Cin, or 2*pi*12.8 GHz.

Input match. Re(Zin) = gm*Ls/Cin is 36 ohm with Ls at 0.45 nH, and the series loss of Lg (8.2 ohm at Q 30) and of Ls (0.7 ohm at Q 8) brings the total to about 45 ohm a side. The hand value of Ls for a lossless 50 ohm is 0.62 nH. We took 0.45 nH because the sweep showed about 0.5 dB more gain than at 0.55 nH while S11 stays below -16 dB. Lg is a board part. The sweep put it at 20.5 nH, which resonates with the gate capacitance in series with the 1.85 pF DC block (0.335 pF together). A wider device would lower Lg and its loss, but the gain falls with omega_T, and 300 um kept the noise figure near 1.6 dB with the Lg loss as its largest term (0.7 dB).

Gain. With the input matched, each side delivers a current of gm*vgs = omega_T/(2*omega*Rs) per volt of EMF, and the differential output is omega_T/omega * R/(2*Rs), with R the tank resistance a side. The coil alone is Q*omega*L = 188 ohm, in parallel with 250 ohm from the mixer, so R is about 107 ohm before the bank and device losses. That gives 7.2 times or 17.2 dB by hand against 16.8 dB simulated at the best code.

Tank and bank. The load coil is 1.97 nH a side, so the tank needs 3.56 pF a side at 1.9 GHz. The mixer load gives 2 pF of it, the bank at code 7.5 about 1.2 pF and the rest comes from M2, the wiring, the detector (14 fF a side, from its own bench) and the coil itself. One bank unit is an 8.5 um MIM on each side (151 fF), a 40 um series switch (23 ohm on) between the two bottom plates, and 1 um switches to vss that only set the DC level. The units are repeated 1, 2, 4 and 8 times for b0..b3. When a unit is off, its bottom plates are pulled to the off rail (vdd) through about 100 kohm, which reverse-biases the switch junctions and keeps their capacitance low. The off rail and the gate drive come from separate inverters because of the latch described in the failure notes. The step is 1.3% of f per code near code 8 and the range is -8% and +13.5% at tt, a little short of the -10% and +16% that the DUBLA architecture (Blocks) allows for. The units are larger than the plan's first guess because the switch and junction capacitance of the off units takes a share of every step.

The node of a unit that turns off charges through its pull-up with a time constant of about 19 ns (100 kohm against the MIM and the junction). The switch is off from the first instant, and only the junction capacitance, a small part of an off unit, follows that ramp. After the three cycles of a search step the remaining error is well below 0.1% of f.

Stability. The mixer load is absent in common mode, so the common-mode tank resonates near 3 GHz (by hand, 3.56 pF less the mixer's 2 pF) with only the coil loss. The cascode node and the decoupled vcas keep the reverse gain low, and Rollett K stays above 3 in both modes at every corner. The largest |Delta| (0.989) is near 10 GHz, where both ports reflect almost fully. It follows the Q of Lg and of the tank, not the gain.

Results
-------

The rf bench (benches/rf.sp with benches/rf_post.py) runs all 16 codes at each corner on the schematic netlists, with the bias cell and the detector switched off as in receive. Its figures at every corner, from the CI run of commit 26900b9, are in the datasheet (doc/datasheet.rst, RF path at every code). In that run the best code's gain at 1.9 GHz was 16.93 dB at tt and 15.12 dB at ss_cold, and the worst S11 was -15.0 dB (ss_cold).

The iip3 bench drives two tones (1.895 and 1.905 GHz) at code 8 and reads the third-order products from exact FFT bins over 400 ns. At -30 dBm a tone it printed iip3_dbm = 2.97 in the CI run of commit 26900b9, with the bias cell in place. An earlier run of the same deck at -24 dBm a tone, with an ideal bias current, gave 0.5 dBm against 1.5 dBm at -30 dBm, so the products follow the expected 3:1 slope to within about 1 dB.

The noise figure is a .noise estimate. It leaves out induced gate noise and so reads low.
