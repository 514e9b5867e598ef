LNA core
========

The RF path is a differential cascode common-source pair with inductive source degeneration, loaded by an LC tank that the 4-bit cap bank tunes. Each side has an input device M1 (nfet_01v8, 300 um, L 0.15 um) with its source on the on-chip coil Ls, and a cascode M2 (150 um) whose drain is the tank node (outp, outn). The gate sees the off-chip Lg through an on-chip MIM DC block. The real part of the input impedance is omega_T*Ls, so no resistor sits in the signal path. The load coil, the bank (Cap bank), the detector input and the mixer load (1 pF || 500 ohm differential) resonate at 1.9 GHz between codes 7 and 8.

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
     - 133 uA from the bias cell into the diode-connected M3
   * - lna_core
     - en
     - core switch from tune_fsm's core_en: high biases the core, low turns the mirror and the cascode divider off
   * - lna_core
     - vdd, vss
     - supply, 1.62 to 1.98 V

Bias
----

M3 is three 5 um fingers of the same device as M1 (60 fingers), so the mirror ratio is 1/20 by construction and 133 uA in gives 2.67 mA a side at equal Vds. The core was first sized for 120 uA and 2.4 mA a side. The extracted core then left only 1.6 dB of gain over the specification at ss_cold, and the bias cell now gives 11% more (failures/rf-gain-margin.rst). Each gate gets its bias through about 18 kohm of res_high_po, and a 1.85 pF MIM on the mirror node shunts the noise of M3 and of the bias cell before it reaches the gates.

The cascode gates sit on their own node (vcas), set by a res_high_po divider to 0.88 vdd and held at RF ground by a 1.85 pF MIM. We did not tie them to vdd, because M1 would then sit at about 1.1 V of Vds against 0.73 V on M3, and at L 0.15 um channel-length modulation alone adds about 30% to the core current. At 0.88 vdd M1 sees about 0.72 V, close to M3. The operating point at tt gives 4.65 mA for the core (2.33 mA a side and 11 uA in the divider) with an ideal 120 uA into ibias, in a scratch operating-point run made while the bias cell was being designed. With the bias cell at 120 uA the operating point gave 4.73 mA at tt (startup bench, CI run of commit 26900b9), and at 133 uA it gives 5.21 mA on the extracted core (CI run of commit 7d6ec34).

Sleep switch
------------

The core is biased only while its en pin is high. tune_fsm drives it with core_en, which is en once the host has released rst_n, so the core starts after the release and not during the supply ramp (design review case 25), and stops in sleep. Three small devices do the switching, with an inverter (M6/M7, minimum size) for en_b:

- M4 (5/0.15) grounds the mirror node with en low. M1 and M3 are then off, and if the bias cell is running it sinks ilna at 20 to 30 mV.
- M5 (20/0.15, 4 fingers) is a pfet header between vdd and RC1, so the divider draws nothing in sleep. Its drop is what moves the core current, by 0.1 to 0.2%.
- M8 (1/0.15) grounds vcas with en low. Without it vcas falls through RC2 and CCAS with a time constant of about 0.25 us, and after a 0.3 us sleep the cascodes still conducted 0.17 uA at tt (failures/lna_core-sleep-tail.rst).

We first put an nfet in series between ibias and the mirror node. At ss its source sits about 0.77 V above the substrate, body effect nearly turns it off, and the core drew 1.13 mA instead of 3.03 mA at ss_cold (failures/lna_core-series-switch.rst). The pull-down needs no headroom from the bias cell. With en high the switch moved the extracted core's gain at 1.9 GHz by -0.010 dB and S11 by +0.007 dB at tt (benches/lna_core.sp and an sp run of the same deck, a run made while the switch was drawn). The devices are drawn in layout/lna_core.tcl, and en enters on m4 at the top edge of the cell.

How the sizes were found
------------------------

We started from the current (2.4 mA a side) and picked the width for the input. The operating point at 300 um and 2.32 mA gives gm of 33 mS and a Cgg of 0.21 pF. The Lg that tunes the input (below) implies about 0.41 pF at the gate, about twice Cgg. We have not broken the difference down further. With that capacitance the effective omega_T is gm/Cin, or 2*pi*12.8 GHz.

Input match. Re(Zin) = gm*Ls/Cin is 36 ohm with Ls at 0.45 nH, and the series loss of Lg (8.2 ohm at Q 30) and of Ls (0.7 ohm at Q 8) brings the total to about 45 ohm a side. The hand value of Ls for a lossless 50 ohm is 0.62 nH. We took 0.45 nH because the sweep showed about 0.5 dB more gain than at 0.55 nH while S11 stays below -16 dB on the schematic. Lg is a board part. On the schematic the sweep put it at 20.5 nH, which resonates with the gate capacitance in series with the 1.85 pF DC block. The drawn core adds about 67 fF of wiring to each gate and some 120 fF on each source node, so its input resistance falls to about 60 ohm differential and the series resonance moves. A sweep of Lg and Ls on the extracted netlists at tt, ss_cold and ff_cold gave the best S11 and gain at Lg = 16 nH with Ls still at 0.45 nH (failures/rf-extracted-input-match.rst). A larger Ls matches better but costs 0.8 dB of gain at 0.65 nH. A wider device would lower Lg and its loss, but the gain falls with omega_T, and 300 um kept the noise figure near 1.6 dB with the Lg loss as its largest term (0.7 dB).

Gain. With the input matched, each side delivers a current of gm*vgs = omega_T/(2*omega*Rs) per volt of EMF, and the differential output is omega_T/omega * R/(2*Rs), with R the tank resistance a side. The coil alone is Q*omega*L = 181 ohm, in parallel with 250 ohm from the mixer, so R is about 105 ohm before the bank and device losses. That gives 7.1 times or 17.0 dB by hand against 16.9 dB simulated at the best code on the schematic. The extracted core gives about 1 dB less, because its gate wiring lowers omega_T.

Tank. The load coil is 1.90 nH a side, so the tank needs about 3.7 pF a side at 1.9 GHz. The mixer load gives 2 pF of it, the bank at code 7.5 about 1.2 pF and the rest comes from M2, the wiring of the core and the bank, the detector (14 fF a side, from its own bench) and the coil itself. The coil was 1.97 nH on the schematic and was lowered after the core and the bank were drawn, because their wiring moved the whole tuning curve down by about 2% (failures/rf-extracted-tank.rst).

Stability. The mixer load is absent in common mode, so the common-mode tank resonates near 3 GHz (by hand, 3.56 pF less the mixer's 2 pF) with only the coil loss. The cascode node and the decoupled vcas keep the reverse gain low, and Rollett K stays above 3 in both modes at every corner. The largest |Delta| (0.989) is near 10 GHz, where both ports reflect almost fully. It follows the Q of Lg and of the tank, not the gain.

Results
-------

The rf bench (benches/rf.sp with benches/rf_post.py) runs all 16 codes at each corner on the extracted core and bank, with the bias cell and the detector switched off as in receive. It runs the four ports twice, with the mixer load inside and outside the two-port, and reads K and Delta from both. Its figures at every corner, from the CI run of commit 7d6ec34, are in the datasheet (RF path at every code). In that run the best code's gain at 1.9 GHz was 16.46 dB at tt and 14.65 dB at ss_cold, the worst S11 was -11.1 dB (ss_cold), and the least K was 2.80 (ff_cold, differential, mixer load outside). On the schematic the same bench had given 16.93 dB at tt and an S11 of -15.0 dB at worst (CI run of commit 26900b9), with Lg at 20.5 nH and the core at 120 uA.

The iip3 bench drives two tones (1.895 and 1.905 GHz) at code 8 and reads the third-order products from exact FFT bins over 400 ns. At -30 dBm a tone it printed iip3_dbm = 3.98 in the CI run of commit 7d6ec34, on the extracted core with the bias cell in place. An earlier run of the same deck on the schematic at -24 dBm a tone, with an ideal bias current, gave 0.5 dBm against 1.5 dBm at -30 dBm, so the products follow the expected 3:1 slope to within about 1 dB.

The noise figure is a .noise estimate. It leaves out induced gate noise and so reads low.

Layout
------

The core is drawn by layout/lna_core.tcl, which places the kit's generator devices and draws every wire as a box. ``make layout`` runs it in build/layout and writes lna_core.mag and lna_core.gds there. The cell is 191 um by 121 um (23,111 um2), most of it the five MIMs.

Placement. The input and cascode devices sit in two rows, mirror-symmetric about a vertical axis. Both M1 devices are cut into 2-finger units placed in the order ABBA ABBA... (A for M1p, B for M1n), 15 blocks of four units, so the two centroids coincide exactly. Where two equal letters meet they share a diffusion, which gives the row A2 B4 A4 ... A4 B2, then M3 with a shorted dummy finger on each side at the axis, and the mirror image on the right. M2 uses 1-finger units in the same order, each group directly above the M1 group of its own side, so the M1 drains and the M2 sources share their strips. A substrate ring (vss) surrounds both rows. The DC blocks sit outside the pair, CDp on the left and CDn on the right, with the gate resistors between them and the ring. Each has its top plate on the gate and its m3 bottom plate on rfp or rfn, because the bottom plate carries about 15 fF to the substrate, which costs little on the board side of the DC block and a good deal on the gate. CDEC is placed across the top, CVB above CDp and CCAS above CDn, and the vcas divider is in the top right corner (RC2 drawn as five 26 um segments in series).

Wiring. Each finger has its via1 and m2 strip on one end only, sources at the bottom and drains at the top, so no source and drain m2 run side by side. Sources land on m3 buses below the input row, drains on the dp and dn buses between the rows, and the cascode drains on the output buses above. The sp and sn buses and the outp and outn buses change places at the axis (one net on an m3 jog, the other over it on m4), so each net of a pair sees the same wiring. The gate rails run on m4 along the middle of the input row, 0.6 um wide and 1.2 um apart, where neither the m2 strips nor the m3 buses reach. Each group is reached through a short m1 strap at its outer side and a via stack up to its own rail. Outside the ring each rail drops to m3 for a few um to pass under the ibias riser and then rises onto the DC block's top plate. rfp and rfn enter on m4 at the left and right edges, sp and sn leave on m4 at the bottom, and outp and outn rise on m4 beside CDEC to the top edge, where the coils attach.

.. list-table:: Ports of the drawn cell
   :header-rows: 1

   * - port
     - layer
     - place
   * - rfp, rfn
     - m4
     - left and right edges, on the DC block bottom-plate leads
   * - outp, outn
     - m4
     - top edge, 42 um either side of the axis
   * - sp, sn
     - m4
     - bottom edge, 20 um either side of the axis
   * - ibias
     - m4
     - riser left of the input row
   * - vdd
     - m4
     - top edge, on the CDEC top plate lead
   * - vss
     - m1
     - substrate ring

Added capacitance. Extraction is capacitance only. The schematic carried estimates of 20 fF on outp and outn and 10 fF on sp and sn. The extracted core gives the following (fF, tt extraction of the drawn cell), and 1,320 fF of wiring capacitance in all (lna_core.wiring_fF). The coupling to dp and dn is mostly the generator's own m1 along neighbouring fingers. Small couplings to other nets make up the rest of each total.

.. list-table:: Extracted wiring capacitance on the RF nets (fF)
   :header-rows: 1

   * - net
     - to vss
     - to vdd, vcas, ibias
     - to the other net of the pair
     - to its own dp or dn
     - to the gates
     - total
   * - outp
     - 16.7
     - 6.5
     - 14.0 (outn)
     - 25.3
     - 0
     - 64.2
   * - outn
     - 17.6
     - 6.0
     - 14.0 (outp)
     - 25.9
     - 0
     - 64.5
   * - sp
     - 14.2
     - 4.9
     - 23.9 (sn)
     - 51.1
     - 27.2
     - 121.6
   * - sn
     - 14.5
     - 4.3
     - 23.9 (sp)
     - 50.2
     - 26.5
     - 120.7

The gate nets matter most, because every fF on a gate adds to Cgs and lowers omega_T. Besides the DC block itself (its plates and their fringe, about 79 fF, which only add to the 1.85 pF) each gate carries the following. The coupling to the sources is mostly the m1 strap beside the outer source finger of every group and the gate pads at the finger ends, so it did not change when the rails moved.

.. list-table:: Extracted capacitance on the gate nets, DC block excluded (fF)
   :header-rows: 1

   * - net
     - to vss
     - to its own source
     - to the other source
     - to its own drain
     - to the other gate
     - total
   * - gp
     - 20.1
     - 19.5
     - 6.3
     - 10.5
     - 8.4
     - 67.3
   * - gn
     - 19.7
     - 20.2
     - 7.7
     - 8.4
     - 8.4
     - 67.1

With the DC blocks the other way round and both rails on m3 beside each other, each gate carried 89 fF (33 fF to vss, 20 fF to its own source, 13 fF to the other gate and 13 fF to its drain).

The lna_core configuration (signoff/lna_core.toml) holds the drawn cell to DRC, LVS and its own gain row at tt, ss_cold and ff_cold. Its bench (benches/lna_core.sp) loads the core as the IP does, with the board Lg (16 nH), the coil models, the mixer load, 133 uA into ibias and a 25 um by 25 um MIM on each output for the bank at mid code. It prints the gain from the source EMF to the loaded output at the tank peak.

.. list-table:: lna_core bench, extracted core, CI run of commit 7d6ec34
   :header-rows: 1

   * - corner
     - gain (dB)
     - peak (GHz)
   * - tt
     - 16.68
     - 1.944
   * - ss_cold
     - 16.85
     - 1.907
   * - ff_cold
     - 19.19
     - 1.977

While the layout was drawn, with 120 uA, the load coil at 1.85 nH and Lg kept at the schematic's 20.5 nH, the same bench gave 14.29 dB at tt (14.15 dB with the earlier gate wiring) against 16.20 dB for the schematic netlist. Taking 22 fF off each gate gained only 0.1 to 0.15 dB at that fixed Lg. Most of the rest is the detuned input, which the retuned Lg recovers, and about 1 dB remains as the lower omega_T of the wired core (failures/rf-extracted-input-match.rst). Note that rfp and rfn now carry 18 fF each to vss, most of it the bottom plate of the DC block.
