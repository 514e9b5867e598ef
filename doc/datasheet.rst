DUBLA datasheet
===============

DUBLA is a 1.9 GHz differential LNA for a DECT ULE receiver on SKY130, with an output tank that tunes itself at start-up. Every figure below comes from the CI run of commit d43144b on a clean clone (2026-12-25), unless its paragraph names another run. In that run lna_core, cap_bank, bias and detector are simulated from their extracted layouts (capacitance only, parallel fingers folded), and the comparator from its schematic: its drawn cell is judged on its own, and is not yet fast enough at ss_cold to stand in the whole-IP benches (see Layout). The figures of the Model section come from the Verilog-A model fitted to those netlists in each corner and sample. The noise figure is a .noise estimate without the induced gate noise, so it reads low. S11 is stated at exactly 1.9 GHz, as the worse of two terminations of the outputs: 50 ohm ports beside the mixer load, and the mixer load alone, as in use.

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

From the rf bench of signoff/dubla.toml, with the bias cell and the detector switched off as in receive, and the load coil at its nominal value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - best code's gain at 1.9 GHz (dB)
     - 16.55
     - 15.37
     - 14.74
     - 19.10
     - 12 or more at the calibrated code
   * - NF, worst code (dB)
     - 1.36
     - 1.80
     - 1.27
     - 0.89
     - 4.5 or less
   * - S11 at 1.9 GHz, worst code, the worse termination (dB)
     - -10.98
     - -10.93
     - -10.57
     - -11.98
     - -8 or less
   * - S11 with 50 ohm output ports / with the mixer load alone (dB)
     - -11.57 / -10.98
     - -11.31 / -10.93
     - -10.94 / -10.57
     - -12.78 / -11.98
     -
   * - K, differential / common mode, mixer load inside the two-port
     - 16.5 / 4.70
     - 27.0 / 6.34
     - 26.9 / 6.90
     - 10.3 / 3.25
     - above 1
   * - K, differential / common mode, mixer load outside
     - 4.30 / 4.71
     - 5.52 / 6.37
     - 5.91 / 6.92
     - 2.80 / 3.25
     - above 1
   * - abs(Delta), largest
     - 0.990
     - 0.990
     - 0.990
     - 0.991
     - below 1
   * - tank peak at code 0 / 8 / 15 (GHz)
     - 2.122 / 1.885 / 1.734
     - 2.115 / 1.851 / 1.687
     - 2.113 / 1.850 / 1.686
     - 2.133 / 1.920 / 1.778
     -
   * - tuning range against code 8 (%)
     - -8.0 / +12.6
     - -8.9 / +14.3
     - -8.9 / +14.2
     - -7.4 / +11.1
     -

The mixer load alone reads 0.4 to 0.8 dB worse than the 50 ohm ports, because the cascode's Cgd carries the load to the input. ngspice's own S-parameter analysis at 1.9 GHz agrees with both figures within 0.0007 dB at tt and ss_cold (``make sp-check`` on the circuits of commit d877a6c, doc/records/sp_check.txt). abs(Delta) sits near 0.99 close to 10 GHz, where both ports reflect almost fully. Taking the mixer load out of the two-port lowers the differential K from 10 to 27 to 2.8 to 5.9, and the rows read the lower. With lscale 0.9 to 1.1 the tank moves by about 1/sqrt(lscale), so 1.9 GHz stays inside the bank's range at every corner.

.. image:: gain_codes_tt.png

The curves run from code 0 (dark, highest peak frequency) to code 15 (light).

.. image:: s11_nf_tt.png

S11 with the mixer load alone and the noise figure at tt for every code, from the same run. The match hardly moves with the code, because the cascode isolates the input from the tank.

Calibration
-----------

From the calibration bench of signoff/dubla.toml: the whole circuit on transistors with tune_fsm in Icarus, a 0.2 us supply ramp, rst_n released at its end, and a -25 dBm tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - lscale 0.9: code, loss, search
     - lscale 1.0: code, loss, search
     - lscale 1.1: code, loss, search
     - gain at the calibrated code (dB)
   * - tt
     - 10, 0 dB, 0.54 us
     - 7, 0 dB, 0.54 us
     - 4, 0 dB, 0.79 us
     - 15.97 to 17.05
   * - ss_hot
     - 9, 0 dB, 0.39 us
     - 6, 0 dB, 0.56 us
     - 4, 0.0012 dB, 0.73 us
     - 14.72 to 15.89
   * - ss_cold
     - 9, 0 dB, 0.42 us
     - 6, 0 dB, 0.59 us
     - 4, 0 dB, 0.76 us
     - 14.14 to 15.24
   * - ff_cold
     - 12, 0 dB, 0.74 us
     - 8, 0 dB, 0.49 us
     - 5, 0 dB, 0.74 us
     - 18.57 to 19.57

The limits are 0.5 dB of loss and 1.5 us of search, measured from the 5% settling of the core current. Every corner and lscale ends at the best code but ss_hot at lscale 1.1, where code 3 is 0.0012 dB better. Receive power at tt is 10.43 mW (limit 12 mW), and 14.0 mW at ff_cold. Both hold capacitors carry the same level at the end of the bias wait at every corner (0.36 to 0.99 V), and the detector level moved by -0.08 to 1.10 mV over the last 6 cycles of the wait (wait_drift_mv), under a third of the tie window at every corner. The plot shows the run at tt, lscale 0.9.

.. image:: calibration_tt.png

At the crossings of the specification's ranges (``make crossings`` on the circuits of commit 90bf295, with bias, detector and comparator from their schematics, record in doc/records/crossings.txt) every row of the shorter benches is met at x_ss_cold_low, x_ff_hot_low and x_ff_cold_high as at ss_cold: S11 with output ports is -10.2 dB at worst (x_ff_hot_low), K 3.12 at least (x_ff_cold_high), the comparator offset sigma 2.88 mV at most (x_ss_cold_low), with no range failure, and bias settling 0.56 us at most. A whole calibration at x_ff_hot_low ended at the best code for lscale 0.9, 1.0 and 1.1 (codes 12, 8 and 5) within 0.67 us, with 15.66 dB of gain at least. That run predates the second termination and the drawn bias and detector.

With a 20 us supply ramp (``make ramp20`` on commit 5e3992b, lscale 1.0, records doc/records/ramp20_tt.txt, ramp20_ss_cold.txt and ramp20_ff_cold.txt, with bias and detector from their schematics) the search ends 0.54, 0.55 and 0.50 us after bias settling at tt, ss_cold and ff_cold, since the core starts only at the release of rst_n.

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

A re-track is the start-up hill-climb from the held code: it opens both ways, moves inward at codes 0 and 15 and never wraps, and carries on until a tie or a loss. The figures below come from the modes bench of signoff/dubla.toml: one transient a corner on the extracted core, bank, bias and detector with the comparator's schematic and tune_fsm in Icarus, lscale 1.0. The host overrides code 0 through reset, lets override fall 0.1 us after the ramp, sleeps 0.3 us at 0.9 us, wakes, and 2 us later overrides code 15 for 50 ns and pulses recal. The sleep current of each block is read at its supply pins over the last 0.1 us of sleep, with the tone off. tune_fsm's term is an ngspice operating point of a gate-level netlist of tune_fsm, made by the bench, with the kit's standard-cell netlists at the same corner; the cell netlists carry no junction areas, so it leaves out junction leakage, and the nearest Liberty corner's sum is printed beside it (864 nA at ss_100C for the same cells).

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
     - 0.035
     - 0.069
     - 0.029
     - 0.014
     - 1 or less; 0.1 or less at tt
   * - bias / core with load coils / detector (nA)
     - 10.6 / 7.5 / 6.8
     - 19.1 / 20.4 / 11.1
     - 3.0 / 1.2 / 0.013
     - 4.9 / 1.5 / 2.4
     -
   * - comparator / bank / tune_fsm (nA)
     - 7.5 / 1.8 / 0.63
     - 14.5 / 3.7 / 0.35
     - 24.8 / -0.12 / 0.17
     - 3.2 / 0.58 / 1.9
     -
   * - wake: en rising to the core current within 5% (us)
     - 0.392
     - 0.534
     - 0.533
     - 0.271
     - 1 or less
   * - re-track time from code 0 after the wake / from code 15 after recal (us)
     - 0.94 / 1.29
     - 0.82 / 1.37
     - 0.82 / 1.37
     - 1.07 / 1.20
     - 1.5 or less
   * - code reached from 0 / from 15 / best code
     - 7 / 7 / 7
     - 6 / 6 / 6
     - 6 / 6 / 6
     - 8 / 8 / 8
     - loss 0.5 dB or less

The re-track time counts from bias settling after the wake, and from the recal edge. At ss_cold the bank's term is -0.12 nA, a current flowing back into its supply pin, and the comparator draws most (24.8 nA). A separate wake bench (signoff/dubla.toml, same run, extracted bias and core) starts bias and core alone after 0.3 and 20 us of sleep: the core current is within 5% 0.396 / 0.406 us after en at tt, 0.560 / 0.588 us at ss_hot, 0.549 / 0.560 us at ss_cold and 0.275 / 0.277 us at ff_cold, and bias_ok never pulses high while the bias restarts (0 pulses at every corner, own row). On the Verilog-A model, re-tracks from codes 0 and 15 in 30 samples at every corner end within 0.107 dB of the best code at worst (ff_cold, sample 23; retrack_loss_model, same run). A full 15-step re-track in the logic bench takes 149 cycles (1.80 us) from recal, and the model bench's re-tracks took up to 1.63 us, over the 1.5 us of retrack_time; no row reads them and they stand in the pending list.

Single-ended variant
--------------------

The variant is the same IP behind an on-chip balun. A 50 ohm source drives pad rf and the balun's primary, whose other end is at vss. The centre-tapped secondary leaves on two pads, passes through the board's two Lg (14 nH, Q 30) and comes back on rfp and rfn, so the gates' series resonance stays in a high-Q part. The balun is a stacked-transformer model with Q 8 windings, k 0.78 from the primary to the whole secondary, a turns ratio of 1.45 and a 30 x 30 um kit MIM across the primary (doc/balun.rst). The figures come from signoff/dubla_se.toml in the same CI run, on the balun model with the extracted core, bank, bias and detector and the comparator's schematic. Gain is from the 50 ohm source's EMF. ngspice's own S-parameter analysis at exactly 1.9 GHz on the same path agrees with the worst-code S11 within 0.0007 dB for both terminations at tt and ff_cold (``make sp-check`` on the circuits of commit d877a6c, doc/records/sp_check.txt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - gain at the calibrated code, lscale 0.9 / 1.0 / 1.1 (dB)
     - 17.85 / 18.43 / 18.93
     - 16.59 / 17.24 / 17.76
     - 16.05 / 16.65 / 17.15
     - 20.22 / 20.76 / 21.22
     - 12 or more
   * - NF from 50 ohm, worst code (dB)
     - 3.17
     - 3.76
     - 2.79
     - 2.51
     - 4.5 or less
   * - S11 against 50 ohm, worst code, the worse termination (dB)
     - -17.42
     - -15.83
     - -16.56
     - -13.62
     - -8 or less
   * - S11 with 50 ohm output ports / with the mixer load alone (dB)
     - -17.42 / -17.73
     - -15.87 / -15.83
     - -16.63 / -16.56
     - -13.62 / -13.74
     -
   * - Rollett K, least
     - 13.5
     - 22.2
     - 22.2
     - 8.62
     - more than 1
   * - abs(Delta), largest
     - 0.980
     - 0.981
     - 0.981
     - 0.980
     - less than 1
   * - search loss, worst lscale (dB)
     - 0
     - 0.015
     - 0
     - 0
     - 0.5 or less
   * - search time, worst lscale (us)
     - 0.78
     - 0.73
     - 0.75
     - 0.75
     - 1.5 or less
   * - balun loss with the core attached (dB)
     - 1.48
     - 1.48
     - 1.50
     - 1.54
     - plan 1.6 or less
   * - imbalance at rfp, rfn (dB, degrees)
     - 0.38, 1.17
     - 0.37, 1.08
     - 0.38, 1.07
     - 0.39, 1.28
     - plan 1 dB, 10 degrees
   * - real part at pad rf, worst-S11 code (ohm)
     - 63.4
     - 53.4
     - 51.0
     - 71.3
     -

K and Delta are taken from the single-ended input to the differential output and to the common-mode output, from 0.1 to 10 GHz at every code, with the mixer load inside and outside the two-port, and the table gives the worst of the four. The balun loss is the power into the primary at the pad over the power that the secondary delivers into the two board Lg. For k 0.78 and Q 8 no termination does better than 1.38 dB. The noise figure is a .noise estimate without induced gate noise and includes the balun's loss. The calibration found the best code at every corner and lscale except ss_hot at lscale 1.1, where it stopped at code 4 with 0.015 dB of loss. ``make balun`` on the circuits of commit d9d8202 (doc/records/balun.txt, the same four blocks extracted) gives the same loss and imbalance, and with the coupling to the whole secondary at 0.75 the loss is 1.63 dB at ff_cold, over the plan's 1.6 dB.

.. image:: s11_nf_se_tt.png

The variant's S11 against 50 ohm with the mixer load alone, and its noise figure from the 50 ohm source, at tt for every code (``make balun`` on the circuits of commit d9d8202), beside the differential IP's curves in RF path at every code.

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
     - 5.19
     - 4.62
     - 3.02
     - 6.37
     -
   * - bias settling after the 1 us ramp (us)
     - 0.35
     - 0.63
     - 0.60
     - 0.15
     - 2 or less
   * - bias_ok after the ramp (us)
     - 0.11
     - 0.34
     - 0.33
     - -0.04
     -
   * - bias start-up into a stand-in of the core's mirror, own configuration (us)
     - 0.24
     - 0.50
     - 0.44
     - 0.05
     - 1 or less
   * - detector slope, three cycles after a 0.5 dB step up from 88 mV a side, own configuration (mV/dB)
     - 46.6
     - 34.0
     - 39.3
     - 60.8
     - 30 or more
   * - comparator offset sigma, 30 samples (mV)
     - 2.78
     - 2.80
     - 2.76
     - 2.70
     - 5 or less
   * - comparator input capacitance in evaluation (fF)
     - 195 to 199
     - 196 to 209
     - 171 to 173
     - 208 to 210
     -
   * - hold capacitance over comparator input capacitance
     - 51.4 to 52.4
     - 54.6 to 58.5
     - 66.0 to 66.8
     - 43.1 to 43.4
     - reported
   * - difference left after the swap (share factor)
     - 0.980 to 0.981
     - 0.983 to 0.984
     - 0.984 to 0.985
     - 0.977 to 0.979
     - 0.96 or more

The first three rows come from the startup bench of signoff/dubla.toml, with the bias and the core extracted; the bias start-up and detector slope rows from signoff/bias.toml and signoff/detector.toml, each on its extracted block alone; the comparator rows from the comparator bench of signoff/dubla.toml, on the comparator's schematic driven by the bench's stand-in for the detector, over 30 mismatch samples at each corner. At ff_cold bias_ok rises 42 ns before the end of the ramp, which is harmless because the host holds rst_n low until vdd is final. The comparator's offset is bisected at both ends of each corner's held levels and the larger is reported. Its 48/0.35 pfet pair (doc/failures/comparator-slow-spot.rst) and low-Vt nfet pair raise its input capacitance, so the hold capacitors are 43 times it at ff_cold; the plan's budget reads the share factor, 0.96 or more, in place of that ratio. The comparator's offset and range are taken over the held levels of both variants: the single-ended variant holds levels down to 0.270 V at ss_hot and 0.383 V at ss_cold in its calibrations, about 1 dB below the differential IP, so the bench's span starts at 0.24 and 0.35 V there. The detector row steps up from 88 mV a side, the lowest level of both variants. Its gain pair is unequal (M21 160/0.5, M22 60/0.5 with the tail doubled), so that the stage is steered toward M21 at low levels and keeps 34.0 mV/dB at ss_hot, where the equal pair gave 28.7 (failure note "Detector slope at the lowest held level, ss_hot"). The detector bench of ``make detector`` on that design (doc/records/detector.txt, extracted detector) gives 39.1 to 65.6 mV/dB at 100 mV a side, a tie window of 0.060 to 0.101 dB, and 1.152 V at ff_cold around 300 mV a side, the top of the comparator's span there. It draws 285 to 582 uA while on, 80 to 140 uA more than the equal pair; it is off in receive and in sleep.

Two-tone IIP3 at tt is 4.07 dBm on the extracted core (stretch row, at least -10 dBm, iip3 bench of signoff/dubla.toml).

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
     - 0.017 to 0.019
     - 0.023 to 0.026
     - 0.023 to 0.026
     - 0.009 to 0.011
     - 1 or less
   * - search loss on the model, lscale 0.9 to 1.1, 30 samples (dB)
     - 0 to 0.042
     - 0 to 0.042
     - 0 to 0.060
     - 0 to 0.082
     - 0.5 or less
   * - search time from bias_ok, 30 samples (us)
     - 0.94 to 1.02
     - 1.02 to 1.11
     - 1.02
     - 0.86 to 0.94
     - 1.5 or less
   * - re-track loss from codes 0 and 15, 30 samples (dB)
     - 0 to 0.042
     - 0 to 0.084
     - 0 to 0.101
     - 0 to 0.108
     - 0.5 or less
   * - fitted gm (mS) / f_T (GHz), plain
     - 26.5 / 10.4
     - 23.0 / 8.9
     - 21.1 / 8.1
     - 37.7 / 15.3
     -
   * - fitted C0 (pF) / Cu (fF) / G0 (mS) / Gu (uS), plain
     - 2.76 / 123 / 4.37 / 26
     - 2.79 / 141 / 4.23 / 53
     - 2.79 / 141 / 4.25 / 35
     - 2.75 / 106 / 4.55 / 9
     -
   * - detector slope at the best code, samples (mV/dB)
     - 55 to 67
     - 44 to 53
     - 40 to 50
     - 46 to 59
     - 30 or more (budget)

C0, Cu, G0 and Gu are per side, with the mixer load and the detector input inside. The search on the model uses the sample's own detector curve (extracted detector), comparator offset and swap share factor (comparator schematic) on transistors. Its time is counted from bias_ok, which rises 0.19 to 0.29 us before the core current settles in the calibration bench, so it overstates the specified time from bias settling.

.. image:: tuning_model.png

The model's tuning curve over all samples and corners, as peak frequency against code, is in doc/records/model_tuning.txt, and its gain and S11 against frequency at tt in doc/records/model_frequency.txt (``make model-records``, from the parameters of the same CI run). At tt the model's S11 at 1.9 GHz is -11.56 dB at codes 7 and 8; the rf bench gives -11.57 dB at the worst code with 50 ohm output ports and -10.98 dB with the mixer load alone.

Search logic
------------

From the same CI run. tune_fsm passes its self-checking testbench in Icarus: 25,682 cases, 0 failures (7,258 start-up searches over lscale, comparator offset, share factor and detector slope, each checked against a reference hill climb, the tie window and its cycle count; 17,424 recals from every code; 18,624 overrides; 400 sleeps, 200 recals and 200 overrides during a search; 200 bias_ok dips). Its reset test gives every output known from the first clock edge in 300 resets at seeded cycles of a search. cmp enters through one flip-flop and rst_n releases through a two-flop synchroniser: on the routed netlist cmp reaches 1 register and rst_n reaches none other than through the synchroniser. The planted search slip fails 19,158 cases. The stock OpenROAD flow on sky130_fd_sc_hd routes it in 279 cells with no violation. The constraints let ``cmp`` arrive 9.8 ns after the clock edge that raises ``strobe``, because at ss_cold the comparator's schematic decides within 9 ns with a few mV between the holds. The drawn cell's slowest decision there, 11.9 ns with 1 mV at 0.60 V, comes after that and after the sampling edge, where cmp_seen keeps the previous decision (pending row comparator:spec:decision_time). With a 5% on-chip variation derate the setup slack is 0.699 ns at the slow Liberty corner and 1.664 ns at the fast one, and the hold slack 0.320 and 0.141 ns. tune_fsm raises ``swap`` for the first four cycles of every settle, so that the crossbar's straight phase is boosted for the first comparison after power-up or sleep. In the first-comparison bench (tune_fsm's drives from Icarus replayed into the comparator's schematic after a supply ramp from zero, the neighbour 15 mV above the held code at both ends of the held span) all 120 first decisions followed the holds, at two levels in each of 30 mismatch samples at ss_cold and at ff_cold with 1.62 V (row first_comparison).

Layout
------

Each block is drawn by a Magic Tcl script in layout/ and judged in signoff/CELL.toml of its own in the same CI run: DRC in Magic and KLayout, LVS in Netgen, the extraction (capacitance only, parallel fingers folded), and one row on the extracted block.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - DRC, LVS
     - Own row
     - Verdict
   * - lna_core
     - 191 x 121 um (23,111 um2)
     - zero errors in Magic and KLayout, LVS match
     - gain at the tank peak with a fixed tank: 16.67, 16.84 and 19.17 dB at tt, ss_cold and ff_cold
     - SIGNOFF PASS
   * - cap_bank
     - 40.9 x 249.2 um (10,192 um2)
     - zero errors in Magic and KLayout, LVS match
     - tuning ratio f(code 0) / f(code 15): 1.315, 1.353 and 1.279 at tt, ss_cold and ff_cold, at least 1.2
     - SIGNOFF PASS
   * - bias
     - 139.0 x 75.0 um (10,417 um2)
     - zero errors in Magic and KLayout, LVS match
     - start-up into a stand-in of the core's mirror: 0.24, 0.50, 0.44 and 0.05 us at tt, ss_hot, ss_cold and ff_cold, 1 us or less
     - SIGNOFF PASS
   * - detector
     - 91.7 x 69.5 um (6,372 um2)
     - zero errors in Magic and KLayout, LVS match
     - slope three cycles after a 0.5 dB step up from 88 mV a side: 46.6, 34.0, 39.3 and 60.8 mV/dB at tt, ss_hot, ss_cold and ff_cold, 30 or more
     - SIGNOFF PASS
   * - comparator
     - 150.7 x 218.2 um (32,880 um2)
     - zero errors in Magic and KLayout, LVS match
     - slowest decision with 1 mV beyond the flip point over the held span: 3.94 ns at tt (0.718 V), 5.67 ns at ss_hot (0.690 V); at ss_cold a bisection at 0.5 V is not a full level 8 ns after strobe; 8 ns or less
     - SIGNOFF OPEN (pending)

.. image:: lna_core_layout.png

.. image:: cap_bank_layout.png

.. image:: bias_layout.png

.. image:: detector_layout.png

.. image:: comparator_layout.png

The core is mirror-symmetric, with M1p and M1n in ABBA finger groups and the cascodes above them. The bank is one column of unit slices with its switches on the axis and a dummy slice at each end. The bias cell holds the beta multiplier's pairs in ABBA rows with dummies and its resistor as one serpentine with a dummy strip each side; the detector holds its two followers and the replica in one row about the replica. The comparator's StrongARM is drawn as a mirror about its axis (nominal offset within 0.2 mV), with its pfet row below its nfet row so that fp and fn stay short, and the two holds' ten MIM units in two columns of five beside the transistor rows, hold 1 and hold 2 alternating down each column and across.

The drawn comparator is not yet used in the whole-IP benches. With 1 mV beyond the flip point at ss_cold it takes up to 11.9 ns at 0.60 V, where both input pairs are weak, against 5.62 ns on the schematic: the drawn wiring (27.6 fF on each fold node) slows the fold, the pfet tail and the strobe chain. A low-Vt pfet pair met the row but took the offset sigma at the low held level to 5.8 mV. In a trial with the drawn cell in the whole-IP comparator bench, 29 of 30 samples failed at ss_cold and all 30 at ss_hot, because the bisections read the latch 5 ns after strobe, and the offset sigma at tt was 3.38 mV, over the plan's 3. Both items stand in the pending list with their figures (failure note "Comparator: the drawn cell against the schematic").

