Design review
=============

The DUBLA architecture was reviewed before design work by reviewers who had only the specification, the locked limits and that plan. Each fault below came with a case that fails. A second reading of the plan and the specification added cases 9 and 10. All figures named here are from the schematic netlists. The last column names the test or run that covers each case. Where that run has not yet met its limit, the row stands in the pending list.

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
     - detector bench at every corner (``make detector``, doc/records/detector.txt): 33.6 to 61.3 mV/dB, window 0.065 to 0.118 dB; search_loss at lscale 0.9 to 1.1 met at every corner (CI run of 26900b9)
   * - 2
     - bias_ok never rises at ss_cold. The constant-gm current falls to about 55% of its tt value there, below a trip point at 70%, so the search never starts.
     - high
     - bias_ok trips at 40% of the tt current or less. The 24-cycle wait covers the slowest corner's settling after the trip.
     - startup bench: bias_ok 0.27 to 0.28 us after the ramp at the ss corners; calibration at ss_cold met (CI run of 26900b9)
   * - 3
     - With a slow supply ramp the loop settles while vdd still rises. The detector output follows vdd, every freshly tracked code reads high and the search runs to code 15.
     - high
     - The host releases rst_n once vdd is final. The replica-referenced gain stage rejects vdd drift to first order.
     - calibration (rst_n released at the end of its ramp); ``make ramp20``, record in doc/records/ramp20_tt.txt: at tt and lscale 1.0 the search ended at code 8, the best code, with no loss
   * - 4
     - The second hold capacitor starts its first track from 0 V and keeps a few mV of that step after 3 cycles, which biases the first comparison against the neighbour.
     - medium
     - Code 8 is tracked onto both hold capacitors during the bias wait.
     - calibration bench (hold1_v and hold2_v at the end of the wait, equal at every corner and lscale in the CI run of 26900b9, 0.40 to 1.01 V), doc/calibration_tt.png
   * - 5
     - At the swap each hold capacitor shares charge with the StrongARM input that held the other level. With 60 to 100 fF against 1 pF the second comparison sees only 0.82 to 0.92 of the difference.
     - medium
     - Hold capacitors of at least 50 times the StrongARM input capacitance.
     - comparator bench: hold_ratio 55 to 90, share_factor 0.981 to 0.992 (CI run of 26900b9)
   * - 6
     - Common-mode stability was not held. The mixer load vanishes in common mode, where the tank resonates near 3.2 GHz with only the coil loss.
     - medium
     - K and Delta are the worse of the differential and common modes of the mixed-mode S-parameters. The cascode gates have their own RC-decoupled node.
     - rf bench: common-mode K 3.15 to 7.03, differential 10.3 to 27.3 (CI run of 26900b9); stability_k, stability_delta
   * - 7
     - The CI budget counted one run of each bench, but the limits multiply the runs (12 calibration transients, 124 model runs, 120 comparator runs).
     - medium
     - Budgets by count: 4 minutes a calibration run, 10 s a comparator run, 150 CPU-minutes for all of CI.
     - CPU times in the README, from the CI log: 188 to 212 s a calibration run, 54 CPU-minutes for the whole signoff run
   * - 8
     - The tuning range is asymmetric. Uniform capacitance steps from code 8 give +15% and -9% of f, and the step shrinks at the high codes.
     - low
     - The range is stated as about -10% and +16%, with 1.9 GHz between codes 7 and 8 at tt.
     - rf bench: range -7.7 to -9.0% and +12.1 to +15.5% against code 8, short of the stated range but wide enough for lscale 0.9 to 1.1 at every corner (CI run of 26900b9)
   * - 9
     - The start-up row passes when the bias never starts. A bench that compares the core current with its own value at 5 us sees a dead loop's leakage settle at once.
     - high
     - The startup bench finds the conducting operating point with a nodeset at the same corner, and prints settle_us only if the current at 5 us is within 5% of it and bias_ok is high.
     - startup bench; the planted fault that leaves the start-up branch unconnected fails bias_settling at all four corners (faults check, CI run of 26900b9)
   * - 10
     - Rows specified on the extracted core (gain, S11, K, Delta, model agreement) can be met on schematics while layout wiring detunes the input.
     - high
     - Until the core is drawn these rows are judged on the schematic, every figure says so, and the drawn and extracted core stays in the pending list. Once a layout exists, calibration, rf and model must simulate the extracted lna_core and cap_bank and fail when the extraction is missing.
     - still open: the pending items lna_core_layout, cap_bank_layout and extracted_benches
