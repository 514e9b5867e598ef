Design review
=============

The DUBLA architecture was reviewed before design work by reviewers who had only the specification, the locked limits and that plan. Each fault below came with a case that fails. A second reading of the plan and the specification added cases 9 and 10. The landed first cut was then read and run as a user would, and the plan's Layout, Model and Logic and flow sections were reviewed, which added cases 11 to 18. The model bench, once built, found case 19. A review of the built design and of the plan's single-ended variant, drawn blocks and modes added cases 20 to 28, and a review of the variant and of the plan's drawn blocks added cases 29 to 36. The last column names the test or run that covers each case, and says whether its figures come from schematic netlists or from extracted blocks (the core and bank from case 11 on, bias and detector from case 29 on; the comparator is still simulated from its schematic in the whole-IP benches). Where that run has not yet met its limit, or the part is not built, the row stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The tie window is wider than the step between codes. At lscale 0.9 the search must leave code 8, where code 9 leads by about 0.3 dB. A bare follower rectifier gives under 10 mV/dB at the lowest allowed gain, so a 4 mV comparator offset ties the first pair and the search stops 0.5 to 0.9 dB short.
     - high
     - A gain stage of 3 to 4 after the detector filter, referenced to a replica follower, so its own offset is common to every code. The window is budgeted at 0.15 dB or less.
     - detector bench at every corner (``make detector``, doc/records/detector.txt): 33.6 to 61.3 mV/dB, window 0.065 to 0.118 dB; search_loss at lscale 0.9 to 1.1 met at every corner, 0.005 dB at worst (the CI run of 90bf295, extracted core and bank)
   * - 2
     - bias_ok never rises at ss_cold. The constant-gm current falls to about 55% of its tt value there, below a trip point at 70%, so the search never starts.
     - high
     - bias_ok trips at 40% of the tt current or less. The 24-cycle wait covers the slowest corner's settling after the trip.
     - startup bench: bias_ok 0.28 to 0.29 us after the ramp at the ss corners; calibration at ss_cold met (the CI run of 90bf295)
   * - 3
     - With a slow supply ramp the loop settles while vdd still rises. The detector output follows vdd, every freshly tracked code reads high and the search runs to code 15.
     - high
     - The host releases rst_n once vdd is final. The replica-referenced gain stage rejects vdd drift to first order.
     - calibration (rst_n released at the end of its ramp); ``make ramp20`` on the circuits of 90bf295, record in doc/records/ramp20_tt.txt: at tt and lscale 1.0 the search ended at code 7, the best code, with no loss, 0.73 us after the release of rst_n. The core current had settled 0.87 us before that release, so counted from bias settling the search took 1.60 us, over 1.5 us (pending ramp20_search_time)
   * - 4
     - The second hold capacitor starts its first track from 0 V and keeps a few mV of that step after 3 cycles, which biases the first comparison against the neighbour.
     - medium
     - Code 8 is tracked onto both hold capacitors during the bias wait.
     - calibration bench (hold1_v and hold2_v at the end of the wait, equal at every corner and lscale in the CI run of 90bf295, 0.35 to 0.98 V), doc/calibration_tt.png
   * - 5
     - At the swap each hold capacitor shares charge with the StrongARM input that held the other level. With 60 to 100 fF against 1 pF the second comparison sees only 0.82 to 0.92 of the difference.
     - medium
     - Hold capacitors of at least 50 times the StrongARM input capacitance.
     - comparator bench: hold_ratio 49.2 to 75 and share_factor 0.976 to 0.985 with the StrongARM and 9 to 12 pF holds (the CI run of 90bf295); at ff_cold the ratio is 49.2 to 49.6 since the nfet pair became low-Vt (pending hold_ratio_budget), while the share factor keeps its 0.96 budget
   * - 6
     - Common-mode stability was not held. The mixer load vanishes in common mode, where the tank resonates near 3.2 GHz with only the coil loss.
     - medium
     - K and Delta are the worse of the differential and common modes of the mixed-mode S-parameters. The cascode gates have their own RC-decoupled node.
     - rf bench: common-mode K 3.24 to 6.90, differential 2.80 to 5.92 with the mixer load outside the two-port and 10.2 to 26.9 with it inside (the CI run of 90bf295, extracted core and bank); stability_k, stability_delta
   * - 7
     - The CI budget counted one run of each bench, but the limits multiply the runs (12 calibration transients, 124 model runs, 120 comparator runs).
     - medium
     - Budgets by count: 4 minutes a calibration run, 10 s a comparator run, 150 CPU-minutes for all of CI.
     - CPU times in the README, from the CI log: 242 to 309 s a calibration run on the extracted core and bank with eight runs sharing the machine (over the 4-minute budget, pending calibration_cpu_budget), 7.6 to 14.5 s a model run, 103 CPU-minutes for the whole signoff run of signoff/dubla.toml (the CI run of 90bf295). In the CI run of 5606647, on the machine this project now runs on, a calibration run took 68 to 130 s, a comparator run at most 9.8 s (ff_cold) and a model run at most 8.6 s, each within its budget
   * - 8
     - The tuning range is asymmetric. Uniform capacitance steps from code 8 give +15% and -9% of f, and the step shrinks at the high codes.
     - low
     - The range is stated as about -10% and +16%, with 1.9 GHz between codes 7 and 8 at tt.
     - rf bench: range -7.3 to -8.9% and +11.1 to +14.3% against code 8 on the extracted bank, short of the stated range; with the load coil at 1.90 nH, 1.9 GHz stays inside it for lscale 0.9 to 1.1 at every corner by about 1.5% (the CI run of 90bf295), and calibration found the best code at every corner and lscale
   * - 9
     - The start-up row passes when the bias never starts. A bench that compares the core current with its own value at 5 us sees a dead loop's leakage settle at once.
     - high
     - The startup bench finds the conducting operating point with a nodeset at the same corner, and prints settle_us only if the current at 5 us is within 5% of it and bias_ok is high.
     - startup bench; the planted fault that leaves the start-up branch unconnected fails bias_settling (faults check, the CI run of 90bf295)
   * - 10
     - Rows specified on the extracted core (gain, S11, K, Delta, model agreement) can be met on schematics while layout wiring detunes the input.
     - high
     - Until the core is drawn these rows are judged on the schematic, every figure says so, and the drawn and extracted core stays in the pending list. Once a layout exists, calibration, rf and model must simulate the extracted lna_core and cap_bank and fail when the extraction is missing.
     - closed by the drawn core and bank: calibration, rf, startup and iip3 simulate their extraction (signoff/dubla.toml, layout and extracted keys), and a missing layout or extraction fails the run; gain, S11, K and Delta at every corner from the extracted core and bank in the CI run of 90bf295
   * - 11
     - The comparator was a complementary double-tail latch, not the StrongARM that the specification names. The held levels span 0.29 to 1.15 V over the corners, which neither an nfet nor a pfet StrongARM alone covered.
     - high
     - A StrongARM with an nfet pair and a pfet pair, each on its own clocked tail, into one cross-coupled latch, with an SR latch after it. The offset is bisected at both ends of each corner's held levels, the holds grew to 10.4 pF to keep the 50 to 1 ratio, and the range check is the project's row comparator_range.
     - comparator bench at every corner, 30 samples (comparator_offset, comparator_range); search_loss and search_time at every corner and lscale; offset sigma 2.37 to 2.58 mV with the low-Vt nfet pair of case 19, no range failure in 120 samples (the CI run of 90bf295)
   * - 12
     - On a fresh clone ``make calibrate`` stopped with "No module named 'skrf'", because only CI installed the Python packages.
     - medium
     - The Makefile installs requirements.txt into build/venv as a prerequisite of both of the README's commands and puts it first on PATH. .ci/run calls ``make check`` and installs nothing of Python itself.
     - ``make calibrate`` and ``make check`` on a fresh clone with an empty HOME: ``make check`` in the CI run of 90bf295, whose .ci/run calls it on a clean clone with an empty HOME, and ``make calibrate`` on another clean clone of b863dc8 with an empty HOME (exit 0, codes 10, 7 and 4, each the best, in 4 min 27 s of wall time); in both, build/venv was made from nothing
   * - 13
     - K and Delta were computed with the mixer's 500 ohm inside the two-port, which raised differential K from about 5.5 to 16 at tt.
     - low
     - The rf bench runs the four ports a second time with the mixer load outside them and prints both cases. k_min and delta_max are the worst of the differential and common modes of both.
     - stability_k, stability_delta (rf bench, figures k_min_dd_bare and k_min_cc_bare); K 2.80 at worst (ff_cold, differential, load outside), |Delta| 0.990 (the CI run of 90bf295)
   * - 14
     - At the end of the 24-cycle wait the detector level was still rising, so a code tracked later read high. The detector alone settles within about 70 ns of det_en (drift over a search step below 0.002 mV at every corner and crossing, detector bench), so the drift came from the core's bias current, still settling after bias_ok. In the calibration bench at tt the level moved by 8.6 mV over the last 6 cycles of the wait, against a third of the tie window of about 1.3 mV.
     - low
     - The wait grows from 24 to 40 cycles, so the longest search ends 97 cycles after bias_ok (1.17 us) instead of 81. The calibration bench prints wait_drift_mv, the level's move over the last 6 cycles of the wait, and the detector bench prints its own drift.
     - calibration bench (wait_drift_mv at every corner and lscale, -0.05 to 0.93 mV in the CI run of 90bf295), detector bench (``make detector``), search_loss, search_time
   * - 15
     - The planted bank weight slip as first planned (one unit of bit 3 on bit 2's driver) moves the gain by only 0.5 to 0.6 dB, under model_agreement's 1 dB, and a patch to the schematic alone changes nothing once the bank's layout is simulated.
     - high
     - The slip puts bit 3's gate line on bit 2's driver, in the schematic script and the layout script alike. Both scripts take the unit-to-bit assignment from one list, so the patch is one line in each.
     - faults check of signoff/dubla.toml: the patch tests/faults/cap_bank_weight_slip.patch fails model_agreement with 3.20 to 5.18 dB of error at the four corners (the CI run of 90bf295, extracted core and bank); signoff/cap_bank.toml on a patched copy still gave SIGNOFF PASS, so LVS matches with the slip
   * - 16
     - A model whose C0 comes from the bank alone misses about 140 fF a side of drain, wiring, detector and coil capacitance, and a fixed Rp misses the switches' loss, so the clean model would sit near 0.9 dB of the 1 dB limit.
     - medium
     - C0, Cu, G0 and Gu are fitted from an AC run of the whole extracted output node (core, bank, detector input, coils, mixer load) at codes 0 and 15, less the load coil.
     - model_agreement at every corner: 0.010 to 0.025 dB, always at code 11 (the CI run of 90bf295, model against the extracted core and bank)
   * - 17
     - A reset test that only looks for X or Z after resets in mid-search passes when a register is left out of the reset, because it keeps a known old value.
     - medium
     - The test starts at time zero with nothing initialised and checks each output from the first clock after rst_n falls, then code 8 and every control low after each of 300 seeded mid-search resets.
     - logic_reset: 0 unknown outputs (the CI run of 90bf295). On scratch copies of the RTL, leaving the synchroniser, done or held out of the reset made the test fail; first_win left out is not caught, because it is written before it reaches an output (doc/search.rst)
   * - 18
     - CI grows with extraction, the model's 124 runs and the flow, against a budget of 150 CPU-minutes.
     - low
     - The extraction folds parallel fingers (layout/merge_fingers.py) and the bank's pull-ups are single resistors, which brought a calibration run back from over 15 minutes to about 4. The model run's CPU time was measured at one corner (8.4 s at tt) before its bench was widened to 30 samples at four corners.
     - the CI log's run times in the README: 103 CPU-minutes for signoff/dubla.toml with the model, flow and faults, 16 min 38 s of wall time for the whole CI, a model run 7.6 to 14.5 s (the CI run of 90bf295). A calibration run took 242 to 309 s against its 4-minute budget then, and 68 to 130 s in the CI run of 5606647
   * - 19
     - The comparator decided slowly between the two pairs' ranges. At ss_cold the best code's held level lies at 0.49 to 0.59 V, where the standard-Vt nfet pair was still off and the pfet pair's folded path weak: a decision with 50 mV took 8 to 10 ns, and the offset bisection there gave no full level. The comparator bench bisects only at the two ends of each corner's levels and never saw it.
     - high
     - The nfet pair is low-Vt, so it works from about 0.55 V up at ss_cold. A low-Vt pfet pair as well was faster still but raised the offset sigma to 6.7 mV at ss_hot, and a wider pfet tail raised it to 3.2 mV; both were dropped (doc/failures/comparator-mid-range-speed.rst). The model bench measures the offset at each sample's best held level. On the schematic, decisions with a few mV still take up to 9 ns there, so tune_fsm lets cmp only select between two precomputed outcomes, the flow constrains cmp at 9.8 ns after the clock edge, and the model bench reads it at that moment (doc/failures/logic-late-cmp.rst).
     - model bench at every corner, 30 samples (search_loss_model, search_time_model); comparator bench (offset sigma 2.37 to 2.58 mV, no range failure); the calibration at every corner and lscale (the CI run of 90bf295). the flow's setup slack with cmp at 9.8 ns; late_decisions at the 0.40 V end at ss_cold stays pending (comparator_decision_time)
   * - 20
     - The rf bench read S11 at 1.9 GHz by interpolating complex S between two points of its 100-a-decade grid (1.868 and 1.911 GHz), and the gain used for the noise figure the same way. It printed -11.67 dB at tt and -11.07 dB at ss_cold.
     - medium
     - rf.at_frequency refuses a target that is not a point of the sweep. The rf bench's sweep starts at 1.9 GHz / 10^1.28 and its noise sweep at 1.9 GHz / 10^0.08, so 1.9 GHz is a point of both (doc/failures/rf-interpolated-figures.rst). The RF measures' tests use an RLC whose resonance lies between grid points (tests/cases/rlc_grid.sp): the measure refuses that sweep and gives the analytic value on one that holds the point.
     - s11 and noise_figure in both variants; tests/test_rf.py. ``make sp-check`` (doc/records/sp_check.txt) compares the rf bench's worst-code S11 with ngspice's own S-parameter analysis at exactly 1.9 GHz on the same extracted core and bank: -11.5749 against -11.5749 dB at tt and -10.9725 against -10.9725 dB at ss_cold, equal to the fourth decimal. The review's own S-parameter figures (-11.15 and -10.45 dB) were not reproduced by this run, and the setup behind them is not known here. The same target runs the single-ended variant's path (benches/sp_check_se.sp, one 50 ohm port at pad rf and 50 ohm ports on the outputs beside the mixer load, as the rf bench terminates them): -17.1660 against -17.1660 dB at tt and -13.4686 against -13.4686 dB at ff_cold, its worst corner (make sp-check on commit 5606647). Both variants' S11 with the mixer load alone on the outputs is not compared yet; that is a later repair of the variant's review
   * - 21
     - cmp reaches about twenty registers of tune_fsm through the second comparison's multiplexer, so a late decision can be taken differently by different registers.
     - medium
     - cmp enters through one flip-flop, and only its output reaches the rest. A step takes 7 cycles, one more than before, for the decide cycle (doc/search.rst).
     - flow bench: cmp_registers 1 (own row, counted on the routed netlist by flow/registers.tcl, which counts 20 on the tune_fsm of 5606647); logic_bench 0 failures in 25,682 cases (the CI run of b1cbb6f)
   * - 22
     - rst_n releases asynchronously into every register.
     - low
     - A two-flop reset synchroniser: reset asserts at once and releases on a clock edge.
     - flow bench: rst_n_unsynchronised_registers 0 (own row, 33 on the tune_fsm of 5606647); logic_reset 0 unknown outputs in 300 resets, every new output included (the CI run of b1cbb6f)
   * - 23
     - lna_core.sch is a set of devices joined by net labels, with no wire.
     - low
     - Draw it as the circuit, wired, with the size notes beside the devices. The two halves mirror each other about a middle column that holds the cascode divider and the gate bias.
     - read in xschem; its netlist holds the same devices on the same nets as before (sorted instance lines compared), and lna_core.toml gave LVS match and SIGNOFF PASS in the CI run of 5606647
   * - 24
     - The single-ended variant as first planned, with one Lg on the single-ended side and the balun's secondary straight onto the gates, cannot be matched: 7 to 11 dB would be lost in the windings.
     - high
     - The secondary leaves on two pads, through the board's two Lg (14 nH, Q 30), back to rfp and rfn, so the gates' series resonance stays in a high-Q part. The balun is a stacked transformer model (spice/balun.spice) with a kit MIM across its primary (doc/balun.rst).
     - signoff/dubla_se.toml: gain, noise_figure, s11, stability_k, stability_delta, function_tt, search_loss and search_time at the four corners; its rf bench prints the balun's loss, imbalance and the real part at the pad (the CI run of 451c964, balun model with the extracted core and bank): every row met, gain 16.08 dB at worst (ss_cold, lscale 0.9), NF 3.75 dB at worst (ss_hot), S11 -13.47 dB at worst (ff_cold), K 8.57 at least, balun loss 1.48 to 1.54 dB, imbalance 0.31 dB and 0.83 degrees at most
   * - 25
     - With a 20 us supply ramp the search misses search_time once the wait counts from bias_ok, because the core settles before the host releases rst_n.
     - high
     - The core's mirror and cascode divider switch on with core_en, which is en once rst_n is released: M4 grounds the mirror node, M5 heads the divider and M8 grounds vcas, drawn in lna_core's layout. A series switch in ibias was tried first and starved the core at ss (doc/failures/lna_core-series-switch.rst).
     - ``make ramp20`` on commit 5e3992b (records doc/records/ramp20_tt.txt, ramp20_ss_cold.txt, ramp20_ff_cold.txt, extracted core and bank): the search ends 0.54, 0.55 and 0.50 us after bias settling, each at the best code. lna_core.toml gave LVS match and SIGNOFF PASS; search_time 0.39 to 0.77 us and bias_settling 0.13 to 0.59 us in both variants (the CI run of b1cbb6f)
   * - 26
     - Sleep current would exceed its budget, and the planned measure cannot see tune_fsm's leakage.
     - high
     - An en-gated header (M15) for the whole bias cell with its rail pulled down (M16) and bias_ok held low (M17); the core switch of case 25; the detector off and the bank's switches driven off by tune_fsm's en gating. tune_fsm's leakage comes from an ngspice operating point of its gate-level netlist with the kit's cell netlists at the same corner (benches/fsm_leakage.py, with gmin at 1e-18, doc/failures/fsm-leakage-gmin.rst), with the nearest Liberty's sum printed beside it.
     - sleep_current and sleep_current_tt from the modes bench (the CI run of b1cbb6f, extracted core and bank, other blocks' schematics): 0.036 uA at tt, 0.071 uA at worst (ss_hot), printed term by term; the wake bench's own rows wake_after_long_sleep (0.56 us at worst) and bias_ok_pulses (0), which catch the planted header fault at ss_hot and ss_cold
   * - 27
     - A re-track of one step each way cannot follow a large move, and neighbours formed in four bits wrap round from 15 to 0.
     - medium
     - The re-track is the start-up hill-climb from the held code: it opens both ways, moves inward at 0 and 15 and never wraps, and carries on until a tie or a loss.
     - logic_bench: recal from every code 0 to 15 over 121 lscale values and 9 offsets (17,424 cases), 0 failures; retrack_loss 0 dB and retrack_time 1.20 to 1.37 us from codes 0 and 15 at lscale 1.0 at every corner (modes bench); retrack_loss_model 0.052 dB at worst in 30 samples (the CI run of b1cbb6f). A full 15-step re-track takes 1.80 us from recal, over 1.5 us (pending retrack_time_far_start)
   * - 28
     - CI would grow to about 280 CPU-minutes with the variant, the modes and more drawn blocks, and calibration runs already took 242 to 309 s.
     - medium
     - A calibration run stops 0.15 us after done instead of at a fixed 2.2 us (165 s of CPU at tt and lscale 1.0 on an idle machine, against 265 s). The variant costs 12 calibrations and four rf runs.
     - the CI log's times in the README (the CI run of b1cbb6f, with the modes): 1,249 s of wall time for the whole CI on 8 cores, 6,920 s (115 CPU-minutes) in the four signoff runs; modes runs 384 to 408 s of CPU, one a corner; calibration runs 84 to 170 s in the differential IP and up to 148 s in the variant, within 4 minutes; comparator runs up to 11.0 s at ff_cold against the plan's 10 s. In the CI run of d877a6c a comparator run took at most 8.8 s (ff_cold), within the 10 s, so that budget is met. The CI run of 5606647, before the modes, took 686 s and 4,061 s of CPU on the same machine, which runs at different speeds from hour to hour
   * - 29
     - S11 was taken with 50 ohm ports on the outputs beside the mixer load. In use the outputs see the mixer load alone, and the cascode's Cgd carries that load to the input, so the printed S11 was 0.4 to 0.8 dB optimistic.
     - medium
     - Both rf benches print S11 for both terminations: with the ports, and as in use, from the same port runs with the output ports opened (rf.open_ports keeps the input's part of the impedance matrix, since an open port carries no current). The s11 row reads the worse (rf.worse_match). ``make sp-check`` runs ngspice's ``sp`` with a second copy of the path that has ports on its inputs alone.
     - s11 in both configurations; tests/test_rf.py (a tee and a four-port of known impedance with ports opened, the worse match in both orders), tests/test_three_port.py (the variant's post against the stand-in's nodal model for both terminations), tests/test_sp_check_record.py; ``make sp-check`` on the circuits of commit d877a6c (doc/records/sp_check.txt, core, bank, bias and detector extracted): the rf bench's worst-code S11 and ngspice's ``sp`` at 1.9 GHz agree within 0.0007 dB for both terminations, differential at tt and ss_cold (-10.98 and -10.57 dB in use), single-ended at tt and ff_cold
   * - 30
     - The three-port test's stand-in switched its bank with ``sw`` elements, which are open in .ac, so every code ran as code 0.
     - medium
     - The stand-in's bank switches with B-source currents, which conduct in AC, on commit 5606647.
     - tests/test_three_port.py: the three-port, the two-ports and the post against the nodal model at codes 0, 8 and 15, all passing, with no listed miss
   * - 31
     - The balun note's figures and its sensitivity runs came from a testbench that was not committed.
     - low
     - ``make balun`` runs the balun path (benches/balun.sp) at the four corners, nominal and with the coupling to the whole secondary at 0.75 and 1.2 pF between the windings, and commits its record; doc/balun.rst names it.
     - doc/records/balun.txt (``make balun``, core, bank, bias and detector extracted): loss 1.48 to 1.54 dB nominal, 1.63 dB at ff_cold with a coupling of 0.75, over the 1.6 dB budget; imbalance 0.57 dB and 2.2 degrees at worst with 1.2 pF
   * - 32
     - The comparator's row as first planned tested only the lowest, middle and highest held levels and missed the slow spot near 0.55 V at ss_cold, where a decision with a few mV took up to 9 ns.
     - high
     - The row bisects the flip point over the corner's whole held span in steps of 25 mV or less and times a decision with 1 mV beyond it either way, at tt, ss_cold and ss_hot. The spot was mended in the schematic before drawing: the pfet pair is 48/0.35 in place of 34/0.5, twice the W/L on the same area (doc/failures/comparator-slow-spot.rst).
     - signoff/comparator.toml in the CI run of 30a5fbd, on the extracted compact cell (150.7 x 218.2 um): the slowest decision is 3.94 ns at tt (0.718 V) and 5.67 ns at ss_hot (0.690 V); at ss_cold a bisection at 0.5 V is not a full level 8 ns after strobe, and with later reads the slowest decision is 11.9 ns at 0.60 V, so the row is open (pending comparator:spec:decision_time, four attempts in the failure note "Comparator: the drawn cell against the schematic"). The schematic gives 5.62 ns at its slowest level at ss_cold (0.575 V). The held span covers both variants' levels (down to 0.24 V at ss_hot and 0.35 V at ss_cold)
   * - 33
     - The detector's row as first planned read a settled slope, which extra capacitance cannot move, and left out ss_hot, the corner of the lowest slope.
     - high
     - The row reads the hold levels tracked for exactly three clock cycles after a 0.5 dB step up from the corner's lowest held level, at tt, ss_hot and ss_cold (and ff_cold, which signoff requires of an analog configuration).
     - signoff/detector.toml in the CI run of 30a5fbd, on the extracted detector: 46.6 mV/dB at tt, 34.0 at ss_hot, 39.3 at ss_cold and 60.8 at ff_cold, SIGNOFF PASS. The step starts from 88 mV a side, the lowest level of both variants, since the CI run of d877a6c showed the single-ended variant holding 0.269 V at ss_hot; there the equal gain pair gave 28.7 mV/dB, and the unequal pair mends it (failure note "Detector slope at the lowest held level, ss_hot")
   * - 34
     - CI time: three more analog configurations, and the extracted detector and comparator in every whole-circuit transient and comparator run, would take CI to 40 to 45 minutes and 170 to 210 CPU-minutes.
     - high
     - KLU for the transients (16 to 21% less CPU in the calibration and modes runs at tt, with the same codes, times and levels). The small configurations run beside the two whole-IP ones in ``make check``. ``make cputime`` times one calibration and one comparator run with every block extracted.
     - the CI run of d43144b on a clean clone, with bias and detector extracted in every bench and the comparator from its schematic: 2,875 s (47 min 55 s) of wall time and 16,720 s (279 CPU-minutes) for the whole CI on 8 cores, over the budget (pending ci_time); benches that did not change took about twice their CPU of the CI run of 30a5fbd on an earlier machine (1,306 s and 126 CPU-minutes there); calibration runs 197 to 392 s of CPU, modes runs 816 to 908 s, comparator runs at most 17.2 s. ``make cputime`` on the circuits of d877a6c (doc/records/cputime.txt): 6.8 s a comparator sample and about 138 s a calibration run at tt. With the extracted comparator in both whole-IP configurations (a trial on the previous drawing, not committed in that form) dubla.toml took 8,019 s of CPU and dubla_se.toml 2,596 s, against 5,368 and 1,519 s with the schematic in the CI run of d877a6c, which would take the whole CI to about 11,100 s (186 CPU-minutes), over the 180 allowed; the comparator samples took up to 16.5 s at ff_cold against the plan's 10 s, and the compact drawing 9 to 31 s at tt (failure note "Comparator: the drawn cell against the schematic")
   * - 35
     - LVS of a whole-IP top cell against the simulation top level is not well posed.
     - medium
     - A netlist for LVS of each variant, written apart from the simulation top level.
     - not built yet: the top-cell issue
   * - 36
     - A whole-IP calibration from a flat extracted top cell would take 20 to 30 minutes a run.
     - medium
     - The top cell's row stays short and on the drawn wiring between blocks; a whole-IP calibration is a make target with a record.
     - not built yet: the top-cell issue
   * - 37
     - The straight crossbar's boot charged only while swap was high, so the first comparison after power-up ignored the holds.
     - high
     - swap high for the settle's first four cycles.
     - first_comparison, CI run of d43144b: none wrong in 60 samples (schematic)
