Model
=====

model/dubla_lna.va is a continuous-time Verilog-A model of the RF path, from the source EMF to the loaded output, with the bank code as an input voltage (0 to 15 V, rounded and clamped inside). OpenVAF compiles it for ngspice (``make model``), and every run of signoff/dubla.toml loads it through its ``[spice] osdi`` key. We use it to carry the tuning curve across mismatch samples and lscale values without a transistor transient for each, and for the long records.

Equations
---------

The model is the half circuit of the differential LNA, written twice. Each side has a series input network and a parallel output tank:

* input: the source's 50 ohm, the board's Lg with its Q of 30, a resistance omega_T*Ls + rg, then Lg + Ls and Cgs in series, with omega_T = gm/Cgs. The real part that the input pair presents is therefore omega_T*Ls, as in the circuit.
* transconductance: the drain current is gm times the voltage across Cgs.
* output: a conductance G0 + Gu*code and a capacitance C0 + Cu*code to AC ground, in parallel with the load coil (lscale times 1.90 nH) and its series loss for a Q of 8 at 1.9 GHz.

The tuning curve is binary by construction, and the tank's conductance grows with code because the switches' loss does. Board, source and coil values are read from the SPICE files that the transistor benches use, so the model cannot drift from them.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - where it comes from
   * - rs, lg, qlg
     - source resistance a side, board inductor and its Q
     - benches/board.spice
   * - ls, lt, qt
     - degeneration coil, load coil and its Q
     - spice/coils.spice
   * - cgs, gm, rg
     - input capacitance, transconductance, the input's real part beyond omega_T*Ls
     - the core's Y-parameters at code 0
   * - c0, cu, g0, gu
     - output node capacitance and conductance at code 0, and their step per code
     - the output node's admittance at codes 0 and 15, less the load coil
   * - lscale
     - load coil tolerance
     - set by the bench (0.9, 1.0, 1.1)

Fitting
-------

The model bench (benches/model.py, a command bench with samples = 30 at the four corners) runs one ngspice session of the RF path at lscale 1: the extracted lna_core and cap_bank, the bias cell (its en and the core's tied high), the detector's input (off, as in receive), the coils, the board's Lg, the 100 ohm source and the mixer load. Zero-volt sources at the core's input and output pins sense its port currents. Two excitations at codes 0 and 15, the EMF and then a differential test current into the output node, give the core's two-port Y-parameters and the admittance of the whole output node. We take Cgs from the input reactance less omega*Ls, gm from the current gain Y21/Y11, and rg from what the real part holds beyond omega_T*Ls. rg comes out a few ohms negative at most corners, because the gate wiring's capacitance shunts the input and lowers its real part. The node's admittance less the load coil gives C0 and G0 at code 0 and, with code 15, Cu and Gu. The same session runs the AC gain at all 16 codes, against which the model is judged.

Y12 of the cascode is left out, and the fit is made at 1.9 GHz only, so the model is exact at codes 0 and 15 and at the tone, and approximate elsewhere. The bank's own departure from a binary ladder, and any conductance that is not linear in code, show up as the gain error at the middle codes.

Search on the model
-------------------

The same bench then measures the detector level against tone amplitude on transistors (the detector and bias cell alone, five amplitudes from 2 dB above to 9 dB below the best code's, 30 ns each) and the comparator's offset and swap share factor at the best code's held level (the comparator bench's own runs, with each decision read 9.3 ns after the strobe edge, which is when the search logic's timing constraints let cmp arrive). The model's gain at each code gives the tone amplitude on the outputs, the detector's curve turns it into a held level (piecewise linear in dB), and benches/search_levels.sv runs tune_fsm in Icarus with benches/hold_path.sv, which applies the sample's offset and share factor, for lscale 0.9, 1.0 and 1.1. The bench prints the worst search_loss_db against the model's best code and the worst search_us, counted from bias_ok. In the calibration runs of the CI run of c5ed3d1, bias_ok rose 0.20 to 0.29 us before the core current settled at every corner, so this time was an upper bound of the specification's time from bias settling. The core switch that came with the modes turns the core on only at the release of rst_n, so that margin is to be read again from the next CI run.

After the start-up search, the same Icarus run re-tracks at each lscale the way a host would use recal. It overrides the bank to code 0 for 8 cycles, releases override for 8 cycles and raises recal, waits for done, and then does the same from code 15. The bench prints retrack_loss_db, the worst loss of the six re-tracks against the model's best code, and retrack_us, the longest of them counted from the recal edge (44 + 7 cycles a step at 82.944 MHz, doc/search.rst). retrack_loss_model reads retrack_loss_db with a limit of 0.5 dB in all 30 samples at every corner. No row reads retrack_us here, because the modes bench times the re-track on the whole circuit (retrack_time).

Results
-------

The figures below come from the CI run of commit 90bf295, with the extracted core and bank, and with tune_fsm as it was before the modes (6 cycles a step, no re-track). In that run the model's largest gain error against the extracted core and bank, over the 16 codes, was 0.018 dB at tt, 0.025 dB at ss_hot and ss_cold and 0.010 dB at ff_cold, always at code 11, and within 0.002 dB of those figures in every one of the 30 samples (limit 1 dB). The search on the model lost at most 0.053 dB (ss_cold) and ended at most 1.02 us after bias_ok (ss_hot). A run took 7.6 to 14.5 s of CPU, against a budget of 30 s, and the model alone under 0.05 s of it. The detector transient and the comparator's runs take most of the rest.

In the CI run of commit b1cbb6f, with the modes' tune_fsm (7 cycles a step), the re-tracks from codes 0 and 15 in 30 samples at every corner ended at most 0.052 dB below the best code (retrack_loss_model, ss_cold, sample 5), the start-up search lost at most 0.053 dB and ended at most 1.11 us after bias_ok (ss_hot, sample 1), and model_agreement read 0.010 to 0.025 dB, always at code 11. Before that run, a plain run at tt on the schematics (``signoff sim signoff/dubla.toml model --corner tt --schematic --samples 0``, on the working tree of the modes) gave retrack_loss_db 0.0025 and retrack_us 1.628. The loss is a tie: at lscale 1.1 the re-track from code 0 ended at code 7 against a best of 6. The time is that of the re-track from code 0 at lscale 0.9, which climbs to code 12 in 13 steps (135 cycles).

The planted bank weight slip (bit 3's units on bit 2's driver, in the bank's schematic and layout alike) leaves codes 0 and 15, and so the fit, unchanged, and moves codes 4 to 11 by eight units: model_agreement then reads 3.20 to 5.18 dB at the four corners and fails, as it must. At tt the largest error, 3.77 dB, sits at code 7 (a ``signoff sim`` of the patched copy).

``make model-records`` writes the tuning curve of every sample and corner (doc/records/model_tuning.txt) and the gain and S11 against frequency at tt (doc/records/model_frequency.txt) from the parameters of the last whole signoff run.
