DUBLA datasheet
===============

DUBLA is a 1.9 GHz differential LNA for a DECT ULE receiver on SKY130, with an output tank that tunes itself at start-up. Every figure below comes from the CI run of commit 90bf295 on a clean clone, unless its paragraph names another run. The Single-ended variant section and the S11 figures stated at exactly 1.9 GHz come from the CI run of commit 451c964, and the CI run of commit 5606647 gave the same figures to the printed digit, where the differential IP's S11 at the worst code is -11.57 dB at tt, -11.33 dB at ss_hot, -10.97 dB at ss_cold and -12.75 dB at ff_cold (the earlier figures were interpolated between two sweep points and read up to 0.1 dB better). lna_core and cap_bank are simulated from their extracted layouts (capacitance only), and bias, detector and comparator from their schematics. The figures of the Model section come from the Verilog-A model fitted to those netlists in each corner and sample. The noise figure is a .noise estimate without the induced gate noise, so it reads low.

Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high), ff_cold (ff, 1.98 V, -40 C, low). The board Lg is 16 nH (Q 30) and the load coil 1.90 nH a side (Q 8).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfp, rfn
     - in
     - RF input after the off-chip Lg, from a 100 ohm differential source
   * - outp, outn
     - out
     - to the mixer (1 pF || 500 ohm differential), DC at vdd through the load coils
   * - clk
     - in
     - 82.944 MHz, needed during calibration only
   * - rst_n
     - in
     - reset, low active, asserts at once and releases through a two-flop synchroniser; the host releases it once vdd is final
   * - en
     - in
     - high to receive; low is sleep (bias cell, core, detector and bank drive off, code held, clock may stop)
   * - override
     - in
     - high puts code_in on the bank at once, with no search; the code is kept when override falls
   * - ci0 to ci3
     - in
     - code_in, the host's code (ci3 is the MSB), steady across the clock edge after override falls
   * - recal
     - in
     - a rising edge re-tracks from the held code
   * - done
     - out
     - high once the code is final (after a search or re-track, or with override); low during a search and in sleep
   * - code0 to code3
     - out
     - the bank code (code3 is the MSB); code_in while override is high, 0 in sleep
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

RF path at every code
---------------------

From the rf bench, with the bias cell and the detector switched off as in receive, and the load coil at its nominal value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - best code's gain at 1.9 GHz (dB)
     - 16.46
     - 15.27
     - 14.65
     - 19.01
     - 12 or more at the calibrated code
   * - NF, worst code (dB)
     - 1.48
     - 1.94
     - 1.38
     - 0.99
     - 4.5 or less
   * - S11 at 1.9 GHz, worst code (dB)
     - -11.7
     - -11.4
     - -11.1
     - -12.8
     - -8 or less
   * - K, differential / common mode, mixer load inside the two-port
     - 16.4 / 4.68
     - 26.9 / 6.32
     - 26.8 / 6.88
     - 10.2 / 3.24
     - above 1
   * - K, differential / common mode, mixer load outside
     - 4.30 / 4.69
     - 5.53 / 6.35
     - 5.92 / 6.90
     - 2.80 / 3.24
     - above 1
   * - abs(Delta), largest
     - 0.990
     - 0.990
     - 0.990
     - 0.990
     - below 1
   * - tank peak at code 0 / 8 / 15 (GHz)
     - 2.123 / 1.885 / 1.734
     - 2.115 / 1.851 / 1.686
     - 2.113 / 1.850 / 1.685
     - 2.133 / 1.919 / 1.778
     -
   * - tuning range against code 8 (%)
     - -8.0 / +12.6
     - -8.9 / +14.3
     - -8.9 / +14.2
     - -7.3 / +11.1
     -

abs(Delta) sits near 0.99 close to 10 GHz, where both ports reflect almost fully. Taking the mixer load out of the two-port lowers the differential K from 10 to 27 to 2.8 to 5.9, and the rows read the lower. With lscale 0.9 to 1.1 the tank moves by about 1/sqrt(lscale), so 1.9 GHz stays inside the bank's range at every corner: code 15 sits at about 1.87 GHz for lscale 0.9 at ff_cold, and code 0 at about 2.01 GHz for lscale 1.1 at ss_cold.

.. image:: gain_codes_tt.png

The curves run from code 0 (dark, highest peak frequency) to code 15 (light).

.. image:: s11_nf_tt.png

S11 and the noise figure at tt for every code, from the same run. The match hardly moves with the code, because the cascode isolates the input from the tank.

Calibration
-----------

From the calibration bench: the whole circuit on transistors with tune_fsm in Icarus, a 0.2 us supply ramp, rst_n released at its end, and a -25 dBm tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - lscale 0.9: code, loss, search
     - lscale 1.0: code, loss, search
     - lscale 1.1: code, loss, search
     - gain at the calibrated code (dB)
   * - tt
     - 10, 0 dB, 0.49 us
     - 7, 0 dB, 0.49 us
     - 4, 0 dB, 0.70 us
     - 15.99 to 17.07
   * - ss_hot
     - 9, 0 dB, 0.37 us
     - 6, 0 dB, 0.51 us
     - 4, 0.005 dB, 0.66 us
     - 14.75 to 15.92
   * - ss_cold
     - 9, 0 dB, 0.39 us
     - 6, 0 dB, 0.53 us
     - 4, 0 dB, 0.67 us
     - 14.17 to 15.27
   * - ff_cold
     - 12, 0 dB, 0.67 us
     - 8, 0 dB, 0.45 us
     - 5, 0 dB, 0.67 us
     - 18.59 to 19.59

The limits are 0.5 dB of loss and 1.5 us of search, measured from the 5% settling of the core current. Receive power at tt is 10.50 mW (limit 12 mW). Both hold capacitors carry the same level at the end of the bias wait at every corner (0.35 to 0.98 V), and the detector level moved by -0.05 to 0.93 mV over the last 6 cycles of the wait (wait_drift_mv), under a third of the tie window at every corner. The plot shows the run at tt.

.. image:: calibration_tt.png

At the crossings of the specification's ranges (``make crossings`` on the circuits of commit 90bf295, record in doc/records/crossings.txt) every row of the shorter benches is met at x_ss_cold_low, x_ff_hot_low and x_ff_cold_high as at ss_cold: S11 is -10.2 dB at worst (x_ff_hot_low), K 3.12 at least (x_ff_cold_high), the comparator offset sigma 2.88 mV at most (x_ss_cold_low), with no range failure, and bias settling 0.56 us at most. A whole calibration at x_ff_hot_low ended at the best code for lscale 0.9, 1.0 and 1.1 (codes 12, 8 and 5) within 0.67 us, with 15.66 dB of gain at least.

With a 20 us supply ramp (``make ramp20`` on the circuits of commit 90bf295, tt, lscale 1.0, record in doc/records/ramp20_tt.txt) the search ended at the best code, 0.73 us after the host released ``rst_n`` at the end of the ramp. The core current had settled 0.87 us before that release, so counted from bias settling the search took 1.60 us, over the 1.5 us of the specification. This stands in the pending list.

Modes
-----

A duty-cycled ULE node keeps DUBLA asleep nearly all the time. Four pins serve the host.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
     - Host rules
   * - en
     - high to receive, low to sleep: the bias cell behind its header, the core's mirror and cascode divider, the detector and the bank drive are off, and tune_fsm holds its code
     - the clock may stop in sleep; after en rises, the bias restarts as after a supply ramp and tune_fsm re-tracks from the held code, so give it the clock and the tone until done rises
   * - override
     - high puts code_in on the bank at once; no search runs and done is high
     - the code stays when override falls; hold override high through reset to start from a known code with no search
   * - ci0 to ci3
     - code_in, the host's code
     - steady across the clock edge after override falls
   * - recal
     - a rising edge re-tracks from the held code
     - give the tone until done rises again

A re-track is the start-up hill-climb from the held code: it opens both ways, moves inward at codes 0 and 15 and never wraps, and carries on until a tie or a loss. The figures below come from the modes bench of signoff/dubla.toml in the CI run of commit b1cbb6f: one transient a corner on the extracted core and bank with the other blocks' schematics and tune_fsm in Icarus, lscale 1.0. The host overrides code 0 through reset, lets override fall 0.1 us after the ramp, sleeps 0.3 us at 0.9 us, wakes, and 2 us later overrides code 15 for 50 ns and pulses recal. The sleep current of each block is read at its supply pins over the last 0.1 us of sleep, with the tone off. tune_fsm's term is an ngspice operating point of a gate-level netlist of tune_fsm, made by the bench, with the kit's standard-cell netlists at the same corner; the cell netlists carry no junction areas, so it leaves out junction leakage, and the nearest Liberty corner's sum is printed beside it (852 nA at ss_100C for the same cells).

.. image:: modes_tt.png

The modes transient at tt: en, override, recal, bias_ok, core_en and done, the code on the bank, and the core current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit (own row)
   * - sleep current, whole IP (uA)
     - 0.036
     - 0.071
     - 0.0065
     - 0.016
     - 1 or less; 0.1 or less at tt
   * - bias / core with load coils / detector (nA)
     - 8.9 / 7.5 / 6.8
     - 16.8 / 20.4 / 11.1
     - 2.2 / 1.2 / 0.007
     - 3.6 / 1.5 / 2.4
     -
   * - comparator / bank / tune_fsm (nA)
     - 10.1 / 1.8 / 0.63
     - 19.2 / 3.6 / 0.35
     - 3.0 / -0.1 / 0.17
     - 6.1 / 0.6 / 1.9
     -
   * - wake: en rising to the core current within 5% (us)
     - 0.375
     - 0.513
     - 0.504
     - 0.26
     - 1 or less
   * - re-track time from code 0 after the wake / from code 15 after recal (us)
     - 0.93 / 1.29
     - 0.81 / 1.37
     - 0.81 / 1.37
     - 1.07 / 1.20
     - 1.5 or less
   * - code reached from 0 / from 15 / best code
     - 7 / 7 / 7
     - 6 / 6 / 6
     - 6 / 6 / 6
     - 8 / 8 / 8
     - loss 0.5 dB or less

The re-track time counts from bias settling after the wake, and from the recal edge. At ss_cold the bank's term is -0.1 nA, a current flowing back into its supply pin. A separate wake bench (signoff/dubla.toml, same run) starts bias and core alone after 0.3 and 20 us of sleep: the core current is within 5% 0.378 / 0.389 us after en at tt, 0.530 / 0.560 us at ss_hot, 0.516 / 0.531 us at ss_cold and 0.265 / 0.267 us at ff_cold, and bias_ok never pulses high while the bias restarts (0 pulses at every corner, own row). On the Verilog-A model, re-tracks from codes 0 and 15 in 30 samples at every corner end within 0.052 dB of the best code at worst (ss_cold, sample 5; retrack_loss_model, same run). A full 15-step re-track in the logic bench takes 1.80 us from recal, over the 1.5 us of retrack_time; no row reads it and it stands in the pending list.

Single-ended variant
--------------------

The variant is the same IP behind an on-chip balun. A 50 ohm source drives pad rf and the balun's primary, whose other end is at vss. The centre-tapped secondary leaves on two pads, passes through the board's two Lg (14 nH, Q 30) and comes back on rfp and rfn, so the gates' series resonance stays in a high-Q part. The balun is a stacked-transformer model with Q 8 windings, k 0.78 from the primary to the whole secondary, a turns ratio of 1.45 and a 30 x 30 um kit MIM across the primary (doc/balun.rst). The figures come from signoff/dubla_se.toml in the CI run of commit 451c964 (the CI run of 5606647 gave the same), on the balun model with the extracted core and bank and the other blocks' schematics. Gain is from the 50 ohm source's EMF. ngspice's own S-parameter analysis at exactly 1.9 GHz on the same path and terminations gives the same worst-code S11 to the fourth decimal at tt and ff_cold (``make sp-check`` on commit 5606647, doc/records/sp_check.txt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - gain at the calibrated code, lscale 0.9 / 1.0 / 1.1 (dB)
     - 17.87 / 18.45 / 18.95
     - 16.62 / 17.26 / 17.78
     - 16.08 / 16.68 / 17.18
     - 20.23 / 20.77 / 21.23
     - 12 or more
   * - NF from 50 ohm, worst code (dB)
     - 3.17
     - 3.75
     - 2.78
     - 2.51
     - 4.5 or less
   * - S11 against 50 ohm, worst code (dB)
     - -17.17
     - -15.70
     - -16.45
     - -13.47
     - -8 or less
   * - Rollett K, least
     - 13.4
     - 22.1
     - 22.1
     - 8.57
     - more than 1
   * - abs(Delta), largest
     - 0.980
     - 0.981
     - 0.981
     - 0.980
     - less than 1
   * - search loss, worst lscale (dB)
     - 0
     - 0.019
     - 0
     - 0
     - 0.5 or less
   * - search time, worst lscale (us)
     - 0.70
     - 0.65
     - 0.67
     - 0.68
     - 1.5 or less
   * - balun loss with the core attached (dB)
     - 1.48
     - 1.48
     - 1.49
     - 1.54
     - plan 1.6 or less
   * - imbalance at rfp, rfn (dB, degrees)
     - 0.30, 0.62
     - 0.29, 0.51
     - 0.30, 0.45
     - 0.31, 0.83
     - plan 1 dB, 10 degrees
   * - real part at pad rf, worst-S11 code (ohm)
     - 63.9
     - 53.8
     - 51.3
     - 71.7
     -

K and Delta are taken from the single-ended input to the differential output and to the common-mode output, from 0.1 to 10 GHz at every code, with the mixer load inside and outside the two-port, and the table gives the worst of the four. The balun loss is the power into the primary at the pad over the power that the secondary delivers into the two board Lg. For k 0.78 and Q 8 no termination does better than 1.38 dB. The noise figure is a .noise estimate without induced gate noise and includes the balun's loss. The calibration found the best code at every corner and lscale except ss_hot at lscale 1.1, where it stopped at code 4 with 0.019 dB of loss.


Bias, detector and comparator
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit or budget
   * - core current at the operating point (mA)
     - 5.21
     - 4.63
     - 3.03
     - 6.40
     -
   * - bias settling after the 1 us ramp (us)
     - 0.32
     - 0.59
     - 0.56
     - 0.12
     - 2 or less
   * - bias_ok after the ramp (us)
     - 0.07
     - 0.29
     - 0.28
     - -0.06
     -
   * - detector slope at 100 mV a side (mV/dB)
     - 46.1
     - 33.6
     - 41.0
     - 61.3
     - 30 or more
   * - tie window implied (dB)
     - 0.086
     - 0.118
     - 0.097
     - 0.065
     - 0.15 or less
   * - comparator offset sigma, 30 samples (mV)
     - 2.37
     - 2.58
     - 2.41
     - 2.55
     - 5 or less
   * - hold capacitance over comparator input capacitance
     - 60 to 61
     - 67 to 69
     - 74 to 75
     - 49.2 to 49.6
     - 50 or more (budget)
   * - difference left after the swap
     - 0.979 to 0.980
     - 0.982 to 0.983
     - 0.984 to 0.985
     - 0.976 to 0.977
     - 0.96 or more

The detector figures come from its own bench (``make detector`` on the circuits of commit 90bf295, record in doc/records/detector.txt), which no row reads. At ff_cold bias_ok rises 60 ns before the end of the ramp, which is harmless because the host holds rst_n low until vdd is final. The comparator's offset is bisected at both ends of each corner's held levels and the larger is reported. Its nfet pair is low-Vt, which raises its input capacitance, so at ff_cold the hold capacitors are 49.2 to 49.6 times it, just short of the 50 budgeted. At ss_cold a comparison with 1 mV of overdrive at the low end (0.40 V) is not a full level 4 ns after strobe in any sample; the logic reads it 12 ns after strobe.

Two-tone IIP3 at tt is 3.98 dBm on the extracted core (stretch row, at least -10 dBm; ``make iip3``, record in doc/records/iip3_tt.txt).

Model
-----

The Verilog-A model (model/dubla_lna.va) is fitted in every corner and mismatch sample to the extracted core and bank, then compared with them over all 16 codes at 1.9 GHz. The largest error is at code 11 in every corner and sample, where the bank's steps depart most from a straight line between codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - largest gain error, plain corner (dB, code)
     - 0.018 (11)
     - 0.025 (11)
     - 0.025 (11)
     - 0.010 (11)
     - 1 or less
   * - largest gain error, 30 samples (dB)
     - 0.018 to 0.019
     - 0.024 to 0.026
     - 0.024 to 0.026
     - 0.010 to 0.011
     - 1 or less
   * - search loss on the model, lscale 0.9 to 1.1, 30 samples (dB)
     - 0 to 0.047
     - 0 to 0.037
     - 0 to 0.053
     - 0 to 0.048
     - 0.5 or less
   * - search time from bias_ok, 30 samples (us)
     - 0.88 to 0.95
     - 0.95 to 1.02
     - 0.95
     - 0.88
     - 1.5 or less
   * - fitted gm (mS) / f_T (GHz), plain
     - 26.6 / 10.4
     - 23.0 / 8.9
     - 21.1 / 8.1
     - 37.8 / 15.3
     -
   * - fitted C0 (pF) / Cu (fF) / G0 (mS) / Gu (uS), plain
     - 2.77 / 123 / 4.37 / 26
     - 2.79 / 141 / 4.23 / 53
     - 2.79 / 141 / 4.24 / 35
     - 2.75 / 106 / 4.55 / 9
     -
   * - detector slope at the best code, samples (mV/dB)
     - 59 to 69
     - 44 to 52
     - 41 to 51
     - 54 to 67
     - 30 or more (budget)

C0, Cu, G0 and Gu are per side, with the mixer load and the detector input inside. The search on the model uses the sample's own detector curve, comparator offset and swap share factor on transistors. Its time is counted from bias_ok, which rises 0.20 to 0.29 us before the core current settles in the calibration bench, so it overstates the specified time from bias settling.

.. image:: tuning_model.png

The model's tuning curve over all samples and corners, as peak frequency against code, is in doc/records/model_tuning.txt, and its gain and S11 against frequency at tt in doc/records/model_frequency.txt (``make model-records``, from the parameters of the same CI run). At tt the model's S11 at 1.9 GHz is -11.6 dB at codes 7 and 8, against -11.7 dB at the worst code from the rf bench.

Search logic
------------

From the CI run of commit b1cbb6f. tune_fsm passes its self-checking testbench in Icarus: 25,682 cases, 0 failures (7,258 start-up searches over lscale, comparator offset, share factor and detector slope, each checked against a reference hill climb, the tie window and its cycle count; 17,424 recals from every code; 18,624 overrides; 400 sleeps, 200 recals and 200 overrides during a search; 200 bias_ok dips). Its reset test gives every output known from the first clock edge in 300 resets at seeded cycles of a search. cmp enters through one flip-flop and rst_n releases through a two-flop synchroniser: on the routed netlist cmp reaches 1 register and rst_n reaches none other than through the synchroniser. The planted search slip fails 19,158 cases. The stock OpenROAD flow on sky130_fd_sc_hd routes it in 282 cells with no violation. The constraints let ``cmp`` arrive 9.8 ns after the clock edge that raises ``strobe``, because at ss_cold the comparator takes up to 9 ns with a few mV between the holds. With a 5% on-chip variation derate the setup slack is 0.705 ns at the slow Liberty corner and 1.666 ns at the fast one, and the hold slack 0.294 and 0.132 ns.

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - DRC, LVS
     - Own row
   * - lna_core
     - 191 x 121 um (23,111 um2)
     - zero errors in Magic and KLayout, LVS match
     - gain at the tank peak with a fixed tank, at least 12 dB
   * - cap_bank
     - 40.9 x 249.2 um (10,192 um2)
     - zero errors in Magic and KLayout, LVS match
     - tuning ratio f(code 0) / f(code 15), at least 1.2

.. image:: lna_core_layout.png

.. image:: cap_bank_layout.png

The core is mirror-symmetric, with M1p and M1n in ABBA finger groups and the cascodes above them. The bank is one column of unit slices with its switches on the axis and a dummy slice at each end.
