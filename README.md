# DUBLA

DUBLA is a 1.9 GHz differential low-noise amplifier for the receiver of a DECT ULE wireless microcontroller on SKY130. Its input is an inductively degenerated cascode common-source pair, whose input resistance is omega_T*Ls, so no resistor sits in the signal path. Its output tank calibrates itself at start-up: a hill-climb controller steps a 4-bit MIM bank across the load tank against a -25 dBm tone, watching the output through an envelope detector and a StrongARM comparator, so a sensor node needs no factory tuning.

```
             Lg (board, Q 30)      on-chip, not drawn            drawn
  100 ohm  ---[Lg]--- rfp ---+                       +---[load coil, Q 8]--- vdd
  source   ---[Lg]--- rfn ---+--> lna_core --> outp/outn ------------------> mixer 1 pF || 500 ohm
                             |     |  sp/sn          |    |
                         ilna      +--[Ls, Q 8]--vss  |    +--> detector --vdet--> comparator --cmp--+
                             |                       |          ^ det_en          ^ trk1 trk2       |
                           bias --bias_ok--+      cap_bank <-- code[3:0]          | swap strobe     |
                                           |                                      |                 |
                                           +--------------> tune_fsm (SystemVerilog) <--------------+
                                                              clk 82.944 MHz, rst_n, done
```

## Results

All figures come from the CI run of commit d43144b (`bash .ci/run` on a clean clone with shared/ beside it, an empty HOME and CI=true, 2026-12-25), unless a row names another run. In that run the whole-IP benches of both variants simulate lna_core, cap_bank, bias and detector from their extracted layouts (capacitance only, parallel fingers folded) and the comparator from its schematic; the source column below calls this "four blocks extracted". The comparator is drawn and extracted too, and judged on its own (signoff/comparator.toml), but its extracted cell is not yet fast enough at ss_cold to stand in the whole-IP benches (pending rows comparator:spec:decision_time and comparator_extracted_in_benches). signoff's own tables call such a mix "schematic" or "configured", because not every block is drawn into them. The model rows come from the Verilog-A model fitted in each corner and mismatch sample, and compared with the extracted core and bank. Each analog row holds at the four corners of the specification (tt 1.8 V 27 C; ss_hot 1.62 V 85 C and ss_cold 1.62 V -40 C with resistors and capacitors high; ff_cold 1.98 V -40 C with them low), and the calibration rows at lscale 0.9, 1.0 and 1.1 at each corner. signoff/dubla.toml, dubla_se.toml, lna_core.toml, cap_bank.toml, bias.toml and detector.toml each gave SIGNOFF PASS: every row is met and all five planted faults are caught (the open start-up branch in two configurations). signoff/comparator.toml gave SIGNOFF OPEN: DRC, LVS and the extraction pass, and its decision-time row is met at tt and ss_hot and missed at ss_cold, which stands in signoff/pending. No test case is a listed miss.

### Differential IP

| row | limit | worst (where) | range over corners | source |
|---|---|---|---|---|
| gain, EMF to loaded output at 1.9 GHz, calibrated code | >= 12 dB | 14.14 dB (ss_cold, lscale 0.9) | 14.14 to 19.57 dB | four blocks extracted |
| noise figure (.noise estimate, no induced gate noise, so it reads low) | <= 4.5 dB | 1.80 dB (ss_hot) | 0.89 to 1.80 dB | four blocks extracted |
| S11 at 1.9 GHz, worst code, simulated at 1.9 GHz, the worse of the two output terminations | <= -8 dB | -10.57 dB (ss_cold, mixer load alone) | -11.98 to -10.57 dB (with 50 ohm output ports beside the mixer load: -12.78 to -10.94 dB) | four blocks extracted |
| Rollett K, 0.1 to 10 GHz, worst of differential and common mode, mixer load inside and outside the two-port | > 1 | 2.80 (ff_cold) | 2.80 to 5.91 | four blocks extracted |
| Rollett abs(Delta), same sweep | < 1 | 0.991 (ff_cold) | 0.990 to 0.991 | four blocks extracted |
| function_tt: calibrated gain below the best code's, tt | <= 0.5 dB | 0 dB | 0 dB at all three lscale | four blocks extracted |
| search_loss, every corner | <= 0.5 dB | 0.0012 dB (ss_hot, lscale 1.1) | 0 to 0.0012 dB | four blocks extracted |
| search_time, from bias settling | <= 1.5 us | 0.79 us (tt, lscale 1.1) | 0.39 to 0.79 us | four blocks extracted |
| mid-code loss (reported, stretch) | none | 2.18 dB (ss_hot, lscale 1.1) | 0 to 2.18 dB | four blocks extracted |
| search_loss_model, 30 samples at every corner, lscale 0.9 to 1.1 | <= 0.5 dB | 0.082 dB (ff_cold, sample 15) | 0 to 0.082 dB | model, with the sample's extracted detector and comparator schematic on transistors |
| search_time_model, from bias_ok | <= 1.5 us | 1.11 us (ss_hot, samples 5 and 11) | 0.86 to 1.11 us | model with tune_fsm in Icarus |
| model_agreement, largest error over the 16 codes | <= 1 dB | 0.025 dB (ss_hot, code 11) | 0.010 to 0.025 dB, always at code 11 | model against extracted core and bank |
| comparator offset sigma, 30 samples, over the held levels of both variants | <= 5 mV | 2.80 mV (ss_hot) | 2.70 to 2.80 mV | comparator schematic |
| comparator range, 100 mV beyond each corner's held levels of both variants (own row) | 0 failures | 0 | 0 in all 120 samples | comparator schematic |
| first_comparison: first decisions after a supply ramp from zero that do not follow the holds, neighbour 15 mV above, at both ends of the held span, 30 samples at ss_cold and ff_cold, both at 1.62 V (own row) | 0 | 0 | 0 in all 60 samples | comparator schematic, driven by tune_fsm as run in Icarus |
| bias settling after the supply ramp | <= 2 us | 0.63 us (ss_hot) | 0.15 to 0.63 us | extracted bias and core |
| receive power, 1.8 V, 27 C | <= 12 mW | 10.43 mW | 10.43 mW at all three lscale | four blocks extracted |
| IIP3 at tt (stretch) | >= -10 dBm | 4.07 dBm | | extracted core and bank |
| sleep_current: analog blocks from the modes transient plus tune_fsm's leakage (own row) | <= 1 uA | 0.069 uA (ss_hot) | 0.014 to 0.069 uA | four blocks extracted, comparator schematic, gate-level tune_fsm |
| sleep_current_tt (own row) | <= 0.1 uA | 0.035 uA | | as above |
| wake_bias: en rising to the core current within 5% (own row) | <= 1 us | 0.53 us (ss_hot) | 0.27 to 0.53 us | four blocks extracted |
| retrack_loss: re-track from an overridden code 0 after a wake and from code 15 after recal, lscale 1.0 (own row) | <= 0.5 dB | 0 dB | 0 dB, the best code at every corner | four blocks extracted |
| retrack_time, from bias settling after a wake or from recal (own row) | <= 1.5 us | 1.37 us (ss_hot and ss_cold, from code 15) | 1.20 to 1.37 us | four blocks extracted |
| wake_after_long_sleep: as wake_bias after 0.3 and 20 us of sleep, bias and core alone (own row) | <= 1 us | 0.59 us (ss_hot) | 0.28 to 0.59 us | extracted bias and core |
| bias_ok_pulses after a wake (own row) | 0 | 0 | 0 at every corner | extracted bias and core |
| retrack_loss_model, re-tracks from codes 0 and 15, 30 samples at every corner (own row) | <= 0.5 dB | 0.108 dB (ff_cold, sample 3) | 0 to 0.108 dB | model with tune_fsm in Icarus |
| logic_bench: failures of the self-checking bench | 0 | 0 in 25,682 cases (7,258 start-up searches, 17,424 recals, 18,624 overrides, 400 sleeps, 200 recals and 200 overrides during a search, 200 bias_ok dips) | | RTL in Icarus |
| logic_reset: outputs unknown after reset | 0 | 0, 300 resets | | RTL in Icarus |
| flow violations after routing (DRC, antenna, unrouted) | 0 | 0 | | stock OpenROAD flow, sky130_fd_sc_hd |
| setup slack slow / fast, 5% derate, cmp at 9.8 ns after the clock edge | >= 0 | 0.699 / 1.664 ns | | routed tune_fsm, 279 cells |
| hold slack slow / fast, 5% derate | >= 0 | 0.320 / 0.141 ns | | routed tune_fsm |
| flow derate | >= 5% | 5% | | measured on the routed paths |
| cmp_registers / rst_n_unsynchronised (own rows) | 1 / 0 | 1 / 0 | | routed tune_fsm |

At tt the search leaves the middle code as it must: it ends at code 10 for lscale 0.9, 7 for 1.0 and 4 for 1.1, each the best code. At ss_hot and lscale 1.1 it stops at code 4, where code 3 is 0.0012 dB better; every other corner and lscale ends at the best code. The receive power at ff_cold (not a row of the specification) is 14.0 mW.

### Single-ended variant

The same IP behind an on-chip balun (spice/balun.spice, a stacked-transformer model with k 0.78 and Q 8 windings and a kit MIM across its primary), fed from a 50 ohm source, with the board's two Lg at 14 nH (doc/balun.rst). Gain is from the 50 ohm source's EMF, so an ideal balun would give 3 dB more than the differential IP at the same available power. Figures from signoff/dubla_se.toml in the same CI run, on the balun model with four blocks extracted and the comparator schematic.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at the calibrated code, lscale 0.9 / 1.0 / 1.1 (dB) | >= 12 | 17.85 / 18.43 / 18.93 | 16.59 / 17.24 / 17.76 | 16.05 / 16.65 / 17.15 | 20.22 / 20.76 / 21.22 |
| noise figure from 50 ohm, worst code (.noise, reads low) (dB) | <= 4.5 | 3.17 | 3.76 | 2.79 | 2.51 |
| S11 against 50 ohm at 1.9 GHz, worst code, the worse termination (dB) | <= -8 | -17.42 | -15.83 | -16.56 | -13.62 |
| the same, with output ports / mixer load alone (dB) | | -17.42 / -17.73 | -15.87 / -15.83 | -16.63 / -16.56 | -13.62 / -13.74 |
| Rollett K, to the differential and common-mode output, load inside and outside | > 1 | 13.5 | 22.2 | 22.2 | 8.62 |
| Rollett abs(Delta), same two-ports | < 1 | 0.980 | 0.981 | 0.981 | 0.980 |
| search_loss, lscale 0.9 / 1.0 / 1.1 (dB) | <= 0.5 | 0 / 0 / 0 | 0 / 0 / 0.015 | 0 / 0 / 0 | 0 / 0 / 0 |
| search_time from bias settling, lscale 0.9 / 1.0 / 1.1 (us) | <= 1.5 | 0.54 / 0.53 / 0.78 | 0.39 / 0.56 / 0.73 | 0.42 / 0.59 / 0.75 | 0.75 / 0.49 / 0.73 |
| balun loss with the core attached, worst code (dB) (own figure, plan 1.6) | | 1.48 | 1.48 | 1.50 | 1.54 |
| amplitude / phase imbalance at rfp, rfn (own figure, plan 1 dB, 10 degrees) | | 0.38 dB / 1.17 deg | 0.37 / 1.08 | 0.38 / 1.07 | 0.39 / 1.28 |
| real part at pad rf, at the worst-S11 code (ohm) (own figure) | | 63.4 | 53.4 | 51.0 | 71.3 |

At tt the variant calibrates to codes 10, 7 and 4 for lscale 0.9, 1.0 and 1.1, each the best code, as the differential IP does. At ss_hot and lscale 1.1 it stops at code 4 where code 3 is 0.015 dB better. The mid-code loss (stretch, reported) is 0 to 2.23 dB. The modes rows are judged on the differential IP alone; the variant shares its core, bias cell and logic. `make sp-check` on the circuits of commit d877a6c, whose RF path is that of this run (doc/records/sp_check.txt), agrees with ngspice's own S-parameter analysis at 1.9 GHz within 0.0007 dB in both variants and both terminations.

### Drawn blocks

Each block is drawn by a Magic Tcl script in layout/ and judged in a configuration of its own: DRC in Magic and KLayout with zero errors, LVS in Netgen, the extraction, and one row on the extracted block.

| block | area (um2) | own row | limit | tt | ss_hot | ss_cold | ff_cold | verdict |
|---|---|---|---|---|---|---|---|---|
| lna_core | 23,111 | gain at the tank peak with a fixed tank (dB) | own | 16.67 | | 16.84 | 19.17 | SIGNOFF PASS |
| cap_bank | 10,192 | tuning ratio, code 15 over code 0 | own | 1.315 | | 1.353 | 1.279 | SIGNOFF PASS |
| bias | 10,417 | start-up: core-mirror current within 5% of final after a supply ramp from zero (us) | <= 1 | 0.24 | 0.50 | 0.44 | 0.05 | SIGNOFF PASS |
| detector | 6,372 | slope from hold levels tracked three clock cycles after a 0.5 dB step up from 88 mV a side, the lowest level of both variants (mV/dB) | >= 30 | 46.6 | 34.0 | 39.3 | 60.8 | SIGNOFF PASS |
| comparator | 32,880 | slowest decision with 1 mV beyond the flip point, over the held span (ns) | <= 8 | 3.94 (0.718 V) | 5.67 (0.690 V) | not a full level 8 ns after strobe in a bisection at 0.5 V | not a corner of the row | SIGNOFF OPEN |

The comparator's two hold capacitors stand in two columns of five units beside its transistor rows, and take most of its area. At ss_cold its extracted cell takes up to 11.9 ns with 1 mV at 0.60 V, where both input pairs are weak, against 5.62 ns on the schematic (failure note "Comparator: the drawn cell against the schematic"). The detector's gain pair is unequal (M21 160/0.5, M22 60/0.5, tail doubled), which keeps its slope at the single-ended variant's lowest held level at ss_hot above 30 mV/dB (failure note "Detector slope at the lowest held level, ss_hot"). The comparator bench's held span and the detector row reach down to the single-ended variant's lowest held levels (0.270 V at ss_hot and 0.383 V at ss_cold in its calibrations). lna_core holds its sleep switch (doc/lna_core.rst). The five planted faults are caught: the layout slip (one finger group of M1p off its drain net) by LVS; the open start-up branch, patched into bias.sch and layout/bias.tcl alike, by bias_settling in dubla.toml and by the start-up row in bias.toml (no value at any corner); the search slip (a neighbour that wins one comparison of two) by the logic bench with 19,158 failing cases; the bank weight slip (bit 3's units on bit 2's driver, in the schematic and the layout alike, so LVS still matches) by model_agreement with 3.21 to 5.18 dB of error; and the bias header's rail pull-down left unconnected by bias_ok_pulses (up to 2 pulses), where bias_ok pulses high for a few ns as the header closes.

In sleep the IP draws 0.035 uA at tt and 0.069 uA at worst (ss_hot): bias 19.1 nA, core with its load coils 20.4 nA, detector 11.1 nA, comparator 14.5 nA, bank 3.7 nA and tune_fsm 0.35 nA there. The logic term is an ngspice operating point of a gate-level netlist of tune_fsm with the kit's cell netlists; the kit's ss_100C Liberty gives 0.86 uA for the same cells, and the simulation leaves out junction leakage, since the kit's cell netlists carry no junction areas. A re-track from a far code is slower than retrack_time allows (a full 15-step re-track takes 1.80 us from recal, 149 cycles in the logic bench), which stands in the pending list. `make ramp20` (records doc/records/ramp20_*.txt, on commit 5e3992b, with bias and detector from their schematics) ends the search 0.54, 0.55 and 0.50 us after bias settling at tt, ss_cold and ff_cold with a 20 us supply ramp, since the core starts only at the release of rst_n.

CPU time in that run, on 8 cores: `signoff run` took 12,495 s of user and system time (208 CPU-minutes) and 2,200 s of wall time for signoff/dubla.toml, 3,144 s (52 CPU-minutes) and 496 s for signoff/dubla_se.toml, and 440, 338, 35, 34 and 34 s for detector.toml, comparator.toml, cap_bank.toml, lna_core.toml and bias.toml, which run beside them. The 158 Python tests took 110 s. The whole CI took 2,875 s (47 min 55 s) of wall time and 16,720 s (279 CPU-minutes) of user and system time, against 30 minutes and 180 CPU-minutes, so both stand in the pending list (ci_time). On a machine of 2 cores the same CPU time would need at least 139 minutes of wall time, over the 120 allowed; that was estimated from this run, not run. A modes run took 816 to 908 s of CPU, a calibration run 197 to 392 s in the differential IP and 183 to 299 s in the variant against 4 minutes, a model run at most 20.2 s against 30 s, a comparator run at most 17.2 s against 10 s, and a first-comparison run 10.9 to 16.6 s. Benches that did not change took about twice the CPU time they took in the CI run of 30a5fbd, which ran on an earlier machine (the comparator bench 8.7 to 17.2 s a run against 4.6 to 9.2 s); on this machine the comparator bench at tt took 7.9 s when it ran alone.

## Running it

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, and ngspice, xschem, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, OpenROAD, Yosys and signoff on the path), from the repository's root. Both commands first install the Python packages of requirements.txt into build/venv and put it first on PATH, so nothing needs installing by hand.

| what | command |
|---|---|
| the main job: the whole circuit calibrating itself at the typical corner, printing the final code, gain, loss and search time for lscale 0.9, 1.0 and 1.1 | `make calibrate` |
| the tests: Python tests, then `signoff run` on every configuration in signoff/ (dubla, dubla_se, lna_core, cap_bank, bias, detector, comparator), then the open items | `make check` (CI runs `.ci/run`, which installs the system packages and calls it) |

Other targets:

| target | what it does |
|---|---|
| `make netlist`, `make rtl`, `make model` | netlists the xschem cells into build/xschem/, compiles tune_fsm and the model bench's search top for Icarus, compiles the Verilog-A model with OpenVAF |
| `make layout` | draws lna_core, cap_bank, bias, detector and comparator in Magic into build/layout/, extracts their capacitance and folds parallel fingers into build/layout/CELL.pex.spice |
| `make pictures` | the layout PNGs in doc/ from the built GDS |
| `make crossings` | each block's shortest bench at the crossings of the ranges, and one calibration at x_ff_hot_low; record in doc/records/crossings.txt |
| `make test` | the Python tests alone (RF measures against an RLC of known resonance, the finger folding of the extraction, the search logic's testbench, reset test and search-levels cases, the first-comparison bench's drives and readings, the flow bench's report parsing) |
| `make flow` | tune_fsm through the stock OpenROAD flow on sky130_fd_sc_hd into build/flow/ (violations, setup and hold slack at the slow and fast Liberty corners) |
| `make model-records` | long records on the Verilog-A model from the parameters fitted in the last whole signoff run: the tuning curve over every sample and corner, gain and S11 against frequency (doc/records/model_tuning.txt, model_frequency.txt) |
| `make ramp20` | the calibration at lscale 1.0 with a 20 us supply ramp at tt, ss_cold and ff_cold, side by side; records in doc/records/ramp20_CORNER.txt |
| `make detector` | the detector bench at every corner (slope, tie window, drift after the wait); record in doc/records/detector.txt |
| `make sp-check` | the rf benches' S11 at 1.9 GHz, with 50 ohm ports on the outputs and with the mixer load alone, against ngspice's own S-parameter analysis, at tt and ss_cold for the differential IP and at tt and ff_cold for the variant; record in doc/records/sp_check.txt |
| `make balun` | the variant's balun path at every corner, nominal and with its coupling and interwinding capacitance moved, and the variant's S11 and noise figure curves at tt; record in doc/records/balun.txt |
| `make iip3` | the two-tone bench on the extracted core at tt (a stretch row); record in doc/records/iip3_tt.txt |
| `make cputime` | CPU time of one run of each bench at tt, one at a time; record in doc/records/cputime.txt |
| `make plots` | the datasheet plots in doc/ from the last whole signoff run (`make check`): calibration transient, modes timing at tt, gain, S11 and noise figure at every code, tuning curve of the model against the transistors |

The datasheet is doc/datasheet.rst. The design is described in doc/: the LNA core (lna_core.rst), the cap bank (cap_bank.rst), bias (bias.rst), detector (detector.rst), comparator (comparator.rst), search and its testbench (search.rst), the Verilog-A model (model.rst), the flow of the search logic (flow.rst), top level and calibration bench (calibration.rst), the design review (design_review.rst), and one short note for each design failure met (failures/).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench of signoff/dubla.toml at the corners of the specification, holds each figure to the locked limits in signoff/dubla.limits.toml, and prints a verdict as its last line. signoff/dubla_se.toml does the same for the single-ended variant against signoff/dubla_se.limits.toml. signoff/lna_core.toml, cap_bank.toml, bias.toml, detector.toml and comparator.toml judge the five drawn blocks one by one (DRC in Magic and KLayout, LVS in Netgen, the extraction, one row on the block alone, and the layout fault in lna_core.toml). Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and the design is not signed off.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics (lna_core, cap_bank, bias, detector, comparator with its StrongARM), netlisted by `make netlist` |
| layout/ | Magic Tcl for lna_core, cap_bank, bias, detector and comparator, the extraction script, the finger folding, the layout pictures |
| spice/ | hand-written top levels (dubla.spice, and dubla_se.spice for the single-ended variant), coil and balun models (coils.spice, balun.spice), the search logic's co-simulation wrapper |
| rtl/ | tune_fsm.sv, the search controller |
| model/ | dubla_lna.va, the Verilog-A model of the RF path |
| flow/ | the OpenROAD flow's configuration, constraints and report scripts for tune_fsm |
| benches/ | ngspice decks (rf, startup, wake, detector, iip3, sp checks), the calibration, modes, comparator, model, logic and flow command benches, tune_fsm's leakage from a gate-level netlist, the hold path model and search top for Icarus, the crossing corners |
| dubla/ | Python RF measures (gain, S-parameters, mixed-mode stability, noise figure), the model's fitting, the model records, the plots |
| signoff/ | the seven configurations (both variants and each drawn block), the locked limits, the pending list |
| tests/ | Python tests, the search logic's testbench and reset test in tests/rtl/, own test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, design review, failure notes, records |

Python packages are listed in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest).
