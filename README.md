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

RESULTS_TABLE

## Running it

On a fresh machine of this project's kind (SKY130 under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and signoff on the path), from the repository's root:

| what | command |
|---|---|
| the main job: the whole circuit calibrating itself at the typical corner, printing the final code, gain, loss and search time for lscale 0.9, 1.0 and 1.1 | `make calibrate` |
| the tests: Python tests, then `signoff run` on every configuration in signoff/, then the open items | `make check` (CI runs `.ci/run`, which installs the packages and calls it) |

Other targets:

| target | what it does |
|---|---|
| `make netlist`, `make rtl` | netlists the xschem cells into build/xschem/, compiles tune_fsm for Icarus |
| `make test` | the Python tests alone (RF measures against an RLC of known resonance, the search logic's smoke cases) |
| `make ramp20` | the calibration at tt and lscale 1.0 with a 20 us supply ramp; record in doc/records/ramp20_tt.txt |
| `make detector` | the detector bench at every corner (slope and tie window); record in doc/records/detector.txt |
| `make iip3` | the two-tone bench at tt (a stretch row) |
| `make plots` | the datasheet plots in doc/ from the last calibration and rf runs |

The design is described in doc/: the LNA core (lna_core.rst), bias (bias.rst), detector (detector.rst), comparator (comparator.rst), search (search.rst), top level and calibration bench (calibration.rst), the design review (design_review.rst), and one short note for each design failure met (failures/).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench of signoff/dubla.toml at the corners of the specification, holds each figure to the locked limits in signoff/dubla.limits.toml, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and the design is not signed off.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics (lna_core, cap_bank, bias, detector, comparator), netlisted by `make netlist` |
| spice/ | hand-written top level (dubla.spice), coil models (coils.spice), the search logic's co-simulation wrapper |
| rtl/ | tune_fsm.sv, the search controller |
| benches/ | ngspice decks and the calibration bench |
| dubla/ | Python RF measures (gain, S-parameters, mixed-mode stability, noise figure) |
| signoff/ | the configuration, the locked limits, the pending list |
| tests/ | Python tests, own test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, design review, failure notes, records |

Python packages are listed in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest).
