Search logic
============

``rtl/tune_fsm.sv`` finds the bank code that gives the largest detector level, once, at
start-up. It is a hill climb that starts at code 8, compares one neighbour at a time against the
code it holds, and stops at the first neighbour that does not win. Each pair is compared twice
with the comparator's inputs swapped, so a comparator offset can turn a decision into a tie but
never into a wrong winner.

Ports
-----

=========== ========= ========================================================
pin         direction function
=========== ========= ========================================================
clk         in        82.944 MHz (period 12.056 ns)
rst_n       in        asynchronous reset, low active
bias_ok     in        asynchronous, passes a two-flop synchroniser
cmp         in        comparator decision, stable at the sampling edge
code[3:0]   out       bank code (b3 is the MSB)
det_en      out       detector on
trk1, trk2  out       track the detector onto hold 1 or hold 2
swap        out       crosses the comparator inputs
strobe      out       high for exactly one cycle per comparison
done        out       high once ``code`` is final, until the next reset
=========== ========= ========================================================

Every output is a flip-flop, so no combinational glitch reaches the analog blocks.

Sequence
--------

After ``rst_n`` is released, the search waits for ``bias_ok`` to pass the synchroniser. It then
applies code 8 with ``det_en``, ``trk1`` and ``trk2`` high for 40 cycles, so both holds start
from the code 8 level while the gate bias settles. The wait was 24 cycles at first, but the core
current was then still about 1% below final and the detector level still rose by 8.6 mV over
the last 6 cycles (failures/search-bias-drift.rst). Each step then takes 6 cycles:

===== ============================================================
cycle what happens
===== ============================================================
1-3   ``code`` = neighbour, tracked onto the hold that is free
4     ``strobe`` high, ``swap`` low
5     ``swap`` high, ``strobe`` low (the crossbar settles)
6     ``strobe`` high, ``swap`` high
===== ============================================================

``cmp`` is sampled at the rising edge that ends each strobe cycle. At ss_cold, where the held
levels sit between the comparator's two input pairs, a decision with a few mV takes up to 9 ns
after ``strobe``, so ``cmp`` may arrive late in the cycle (the flow constrains it at 9.8 ns after
the edge). After the first strobe it only passes an XOR into ``first_win``. For the second, both
outcomes of the step (neighbour won, or lost or tied) are worked out from registered state during
the cycle, and ``cmp`` only selects which one every register loads. With ``swap`` low,
``cmp`` = 1 means hold 1 is higher, and with ``swap`` high it means hold 2 is higher. A neighbour
wins only if it is higher in both comparisons. The held code wins if it is higher in both, and a
split is a tie.

The first neighbour is code 9. If 9 loses or ties, code 7 is tried next. A winner becomes the
held code, keeps its level on its own hold, and the next neighbour in the same direction is
tracked onto the other hold. The search stops at a loss, a tie, or at code 0 or 15, which are
never compared beyond. At the end ``code`` is the held code, ``det_en``, ``trk1``, ``trk2``,
``swap`` and ``strobe`` are low and ``done`` is high.

For example, with the peak at code 10 the steps are 8 against 9 (9 wins), 9 against 10 (10
wins) and 10 against 11 (10 wins), and ``done`` rises 2 + 40 + 3 x 6 + 1 = 61 clock edges after
``bias_ok``. The longest search, with the peak at code 0, has 9 steps and ends 97 edges after
``bias_ok`` (1.17 us). That is over the plan's budget of 82 cycles but within the 1.5 us that
search_time allows, because that time is counted from the settling of the core current, which
comes after ``bias_ok``.

Simulation in ngspice
---------------------

``spice/search_logic.spice`` holds the subcircuit ``search_logic`` with the ports
``clk rst_n bias_ok cmp b0 b1 b2 b3 det_en trk1 trk2 swap strobe done vdd vss``. Its inputs go
through adc_bridges with the threshold at half of ``{vdd}``, the module runs in Icarus through
d_cosim, and the outputs come back through dac_bridges at 0 V and ``{vdd}`` with 100 ps edges.
The bridges and the d_cosim instance are given 10 ps delays in place of the XSPICE default of
1 ns.

``sim_args`` names ``tune_fsm.vvp`` without a folder, and ngspice looks for it in its working
directory. A deck that uses ``search_logic`` must therefore run in a folder that holds a copy of
``build/rtl/tune_fsm.vvp`` or a symlink to it. d_cosim maps the module's inputs and outputs in
port order, with vector bits MSB first, so the cosim output list starts with ``b3``.

The subcircuit was also run in ngspice with a behavioural stand-in for the comparator whose
level peaks at code 10 (a scratch deck, not kept in the project), while the wait was still 24
cycles. The search ended at code 10 with ``det_en`` low, and ``done`` crossed half the supply
44.4 clock periods after ``bias_ok`` did, which agreed with the 45 edges that the 24-cycle wait
gave.

Testbench
---------

``tests/rtl/tb_tune_fsm.sv`` runs the module in Icarus against ``benches/hold_path.sv``, a
behavioural model of everything between ``code`` and ``cmp``. The model holds the detector level
of each code, two hold capacitors that follow the level of the applied code while ``trk1`` or
``trk2`` is high, the swap crossbar, and the StrongARM, which decides 2 ns after the rising edge
of ``strobe`` with an input-referred offset added to its plus input. With ``swap`` low the plus
input is hold 1.

Each StrongARM input has a capacitance Cin against a hold capacitance C. When ``swap`` changes,
the input that still carries one hold's level is connected to the other hold and shares its
charge with it, so a held difference shrinks by share = (C - Cin) / (C + Cin) at the second
comparison. The hold of the held code keeps what it got, so the sharing of every earlier step
stays on it. The comparator bench's least share factor over its corners is 0.975 to 0.984.

The detector levels come from the model's half-circuit tank at 1.9 GHz, with
w = 2 pi 1.9 GHz, L = 1.90 nH and a coil Q of 8 (Rl = w L lscale / 8)::

    Y(code)      = G0 + Gu code + j w (C0 + Cu code) + 1 / (Rl + j w L lscale)
    gain_db      = -20 log10 |Y(code)|
    level(code)  = 0.8 V + slope (gain_db(code) - largest gain_db)

The nominal tank is C0 = 2.95 pF, Cu = 0.095 pF, G0 = 6.5 mS and Gu = 0.1 mS, which puts the
best code at 13 for lscale 0.85 and at 1 for 1.15, and a step of 0.0025 in lscale moves the
peak by about 0.1 code, so it falls on codes and between them. The cases are:

========== =================== =========================== ============ =========== =====
set        lscale              offset, mV                  share        slope,      cases
                                                                        mV/dB
========== =================== =========================== ============ =========== =====
nominal    0.85 to 1.15, in    -6, -4, -2, -0.5, 0, 0.5,   0.90, 0.96,  25, 60      6534
           steps of 0.0025     2, 4, 6                     1.00
range end  0.78, 0.80, 1.22,   as nominal                  as nominal   as nominal  216
           1.25
varied     0.85 to 1.15        -6 to 6                     0.90 to 1.00 25 to 60    400
tie        none, see below     as nominal                  as nominal   25          108
========== =================== =========================== ============ =========== =====

The range-end cases put the peak at or beyond code 0 and code 15, so they include the longest
search. The varied set draws every value uniformly from a fixed seed in the bench, with C0 and
Cu within 4% of nominal and G0 and Gu within 10%. The tie set uses levels that fall by 10 mV a
code from a peak, with two codes made equal (8 and 9, 9 and 10, 7 and 8) or all of them, so that
the decisions rest on the offset alone.

Every case is checked for the following:

- The final code equals that of a reference hill climb written in the bench on the same
  comparator: the held code keeps its hold, the neighbour is tracked onto the other, it is
  compared once straight and once crossed, and each swap shares charge. ``done`` must rise
  exactly 2 + 40 + 6 x steps + 1 cycles after ``bias_ok``, with the reference's number of steps.
- The final code is within the tie window of the best code (below).
- ``done`` rises within 124 cycles of ``bias_ok`` (1.5 us at 82.944 MHz). A search over the plan's
  82 cycles is counted in ``late_82`` and fails nothing.
- Three cycles after ``done`` the code is unchanged and ``det_en``, ``trk1``, ``trk2``, ``swap`` and
  ``strobe`` are low.

Tie window
~~~~~~~~~~

A neighbour wins both comparisons whenever it is more than \|offset\| / share above the held
level, and a neighbour that wins is never below it. The held level itself is not quite the level
of its code, because each step's two swaps pull the held hold toward the other one by
q = (1 - share\ :sup:`2`) / 2 of their difference. Summed over the steps, that error stays
under q dmax / (1 - q), where dmax is the largest difference between adjacent codes. A correct
search therefore ends at a code from which every step toward the best code rises by at most

    window = \|offset\| / share + q dmax / (1 - q)

This holds where the tank is concave in dB between the two codes, which is true within its 3 dB
bandwidth and so wherever a step is that small. The bench fails a case when any of those steps
rises by more than the window. For example, with a 5 mV offset, share 0.96 and 30 mV/dB the
window is 0.19 dB, and a search over the nominal lscale sweep then loses at most 0.36 dB against
the best code (lscale 0.875, where the search stops at code 8 with the best at 12). The tank is
that flat because its loaded Q is near 4. With the window cut to 0.8 of this bound, 440 of the
7258 correct searches fail the check, so the bound is not loose.

Reset test
----------

``tests/rtl/tb_tune_fsm_reset.sv`` starts at time zero with nothing in the module initialised,
``rst_n`` low and the clock running. From the first clock edge on, every output is looked at
just after each rising edge and in mid-cycle, and any X or Z is counted in ``unknown_outputs``.
A register left out of the reset shows up there, because it is still X when the first edge in
reset has passed. Note that a register that never reaches an output before it is written, such
as ``first_win``, cannot be seen this way.

The test then runs 300 searches against random levels and offsets (seeds fixed in the file) and
asserts ``rst_n`` at a random cycle and phase of each. One reset in four falls in the first 8
cycles after the release, while ``bias_ok`` is awaited, and the rest anywhere up to 8 cycles past
the longest search. ``code`` must be 8 and ``done``, ``det_en``, ``trk1``, ``trk2``, ``swap`` and
``strobe`` low 10 ps after ``rst_n`` falls, on every edge while it is low, and on the first edge
after its release. In half the trials ``bias_ok`` stays high through the reset, so that the first
edge after the release also shows that the synchroniser was cleared. A reset that fails any of
these counts once in ``reset_failures``. The phase of the search at each reset is read from the
outputs, and the test stops with an error if any phase got no reset:

============== ============================================
phase          outputs when ``rst_n`` falls
============== ============================================
bias_wait      all low (waiting for ``bias_ok``)
settle         ``trk1`` and ``trk2`` (the 40-cycle wait)
track          one of ``trk1``, ``trk2``
first_strobe   ``strobe`` with ``swap`` low
swap           ``swap`` with ``strobe`` low
second_strobe  ``strobe`` with ``swap`` high
after_done     ``done``
============== ============================================

Logic bench
-----------

``benches/logic.py`` compiles both tests with ``iverilog -g2012``, runs them into
``$SIGNOFF_DIR`` (or build/logic), and prints the figures below. It stops with an error when a
test does not compile, stops with an error, runs past 120 s or leaves out a figure. ``--rtl``
points it at another copy of the module. It is the ``logic`` command bench of the sign-off, with
no corners, and ``tests/test_logic.py`` runs it outside the sign-off too.

================ ========================================================= ======
figure           meaning                                                   result
================ ========================================================= ======
failures         failing cases of the testbench plus failing resets        0
unknown_outputs  checked moments with an X or Z on an output               0
cases            cases of the testbench                                    7258
late_82          searches over the plan's 82 cycles                        1237
longest_cycles   longest search, from ``bias_ok`` to ``done``              97
resets           resets during a search or after it                        300
================ ========================================================= ======

The results are from ``python3 benches/logic.py`` on this design, which takes about 5 s of CPU
time. The worst loss against the best code over all cases was 0.73 dB, at lscale 0.80 with a
6 mV offset and 25 mV/dB, where the search stops at code 10 with the best at 15. That comes from
the extreme cases, not from a logic fault, and no row reads it. The searches over 82 cycles are
those that end at code 3 or below, or at 14 or 15, which take 7 steps or more. The planted
search slip (``tests/faults/tune_fsm_search_slip.patch``, a neighbour that wins on either
comparison) fails 5386 of the 7258 cases.

Search levels for the model bench
---------------------------------

``benches/search_levels.sv`` runs the module with the same hold path against levels from a
file, for the model bench::

    vvp build/rtl/search_levels.vvp +levels=FILE +offset_mv=X +share=Y

FILE holds 16 lines, the level of codes 0 to 15 in volts. The run prints ``final_code = N`` and
``cycles = N``, counted from the rising edge of ``bias_ok`` to that of ``done``. It stops with an
error when a plusarg is missing, the file cannot be read or holds anything but 16 levels, an
output is X or Z after the first edge in reset, or ``done`` has not risen 1000 cycles after
``bias_ok``.
