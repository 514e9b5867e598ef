Search logic
============

``rtl/tune_fsm.sv`` finds the bank code that gives the largest detector level. It runs at
start-up from code 8, and again from the code it holds after every wake, recal or dip of
``bias_ok``. It is a hill climb that compares one neighbour at a time against the held code and
stops at the first neighbour that does not win. Each pair is compared twice with the
comparator's inputs swapped, so a comparator offset can turn a decision into a tie but never
into a wrong winner. The host can also put a code of its own on the bank (``override``) and can
put the whole IP to sleep (``en`` low) with the clock stopped.

Ports
-----

============ ========= ==============================================================
pin          direction function
============ ========= ==============================================================
clk          in        82.944 MHz (period 12.056 ns), may stop while ``en`` is low
rst_n        in        asynchronous reset, low active, released through two flip-flops
en           in        high to receive, low to sleep, asynchronous
override     in        high puts ``code_in`` on the bank, asynchronous
code_in[3:0] in        the host's code (bit 3 is the MSB)
recal        in        a rising edge starts a re-track from the held code, asynchronous
bias_ok      in        asynchronous, passes a two-flop synchroniser
cmp          in        comparator decision, sampled by one flip-flop
code[3:0]    out       bank code (bit 3 is the MSB)
det_en       out       detector on
trk1, trk2   out       track the detector onto hold 1 or hold 2
swap         out       crosses the comparator inputs
strobe       out       high for exactly one cycle per comparison
done         out       high when idle with a valid code, low during a search and in sleep
core_en      out       core switch in lna_core, ``en`` and the released reset
============ ========= ==============================================================

The outputs come from flip-flops through one level of gating by ``en`` and ``override`` (and
``code_in`` while ``override`` is high), so an output changes only on a clock edge or when one of
those pins does. The outputs in each mode are:

==================== =============== ===================================== ====== =======
mode                 ``code``        ``det_en``, ``trk1``, ``trk2``,        done   core_en
                                     ``swap``, ``strobe``
==================== =============== ===================================== ====== =======
reset, ``en`` high   8               low                                   low    low
search               neighbour or    as in the sequence below              low    high
                     held code
idle                 held code       low                                   high   high
override             ``code_in``     low                                   high   high
sleep (``en`` low)   0               low                                   low    low
==================== =============== ===================================== ====== =======

Registers and resets
--------------------

``rst_n`` clears the two flip-flops of ``reset_sync`` at once, and every other register is
cleared by the second of them (``running``), which is released on a clock edge. A release of
``rst_n`` near an edge can therefore never start some registers a cycle before the others
(design review of the built specification, case 22). ``core_en`` is ``en`` and ``running``, so
the core switches on at the second clock edge after the release.

``cmp`` enters ``cmp_seen`` alone, and only that flip-flop's output reaches the rest. A decision
that lands next to the clock edge (a tie, or a slow decision) could otherwise be taken as
1 by some of the twenty or so registers behind the decision and as 0 by others, leaving a state
that no search reaches (case 21 of the same review). The cost is one cycle a step.

.. list-table::
   :header-rows: 1

   * - registers
     - cleared by
     - contents
   * - ``reset_sync``
     - ``rst_n``
     - reset synchroniser, ``running`` is its second stage
   * - ``en_sync``, ``bias_sync``
     - ``en`` low or reset
     - synchronisers of ``en`` and ``bias_ok``
   * - ``state``, ``count``, the switch and ``done`` drives
     - ``en`` low or reset
     - search state, registered outputs
   * - ``override_sync``, ``recal_sync``, ``cmp_seen``
     - reset
     - synchronisers, ``recal`` with its edge detector, the ``cmp`` flip-flop
   * - ``held``, ``trial``, ``code_drive`` and the climb's direction bits
     - reset
     - the held code and the climb, kept through sleep

Sequence
--------

A search waits in ``WAIT_BIAS`` until ``bias_ok`` has passed its synchroniser. It then applies
the held code with ``det_en``, ``trk1`` and ``trk2`` high for 40 cycles, so both holds start from
the held code's level while the gate bias settles. ``swap`` is high for the first four of them,
because the boot capacitor of the crossbar's straight phase charges only then and nothing else
raises ``swap`` between power-up or sleep and the first strobe (document "Comparator", section
Crossbar). The wait was 24 cycles at first, but the core
current was then still about 1% below final and the detector level still rose by 8.6 mV over the
last 6 cycles (failures/search-bias-drift.rst). Each step then takes 7 cycles:

===== ============================================================================
cycle what happens
===== ============================================================================
1-3   ``code`` = neighbour, tracked onto the hold that is free
4     ``strobe`` high, ``swap`` low
5     ``swap`` high, ``strobe`` low, ``cmp_seen`` holds the first decision
6     ``strobe`` high, ``swap`` high
7     ``swap`` high, ``strobe`` low, ``cmp_seen`` holds the second decision
===== ============================================================================

``cmp_seen`` samples ``cmp`` at the rising edge that ends each strobe cycle. At ss_cold, where the
held levels sit between the comparator's two input pairs, the schematic decides within 9 ns of
``strobe`` with a few mV, so ``cmp`` may arrive late in the cycle (the flow constrains it at
9.8 ns after the edge). The drawn cell takes up to 11.9 ns there with 1 mV, after the sampling
edge, and ``cmp_seen`` then keeps the previous decision. The first decision is loaded into ``first_win`` at the end of cycle 5. In
cycle 7 every register's next value is worked out from registered state alone, and the output of
``cmp_seen`` picks the result of the step. With ``swap`` low, ``cmp`` = 1 means hold 1 is higher,
and with ``swap`` high it means hold 2 is higher. A neighbour wins only if it is higher in both
comparisons. The held code wins if it is higher in both, and a split is a tie.

The first neighbour is the code above the held code, and if it loses or ties the code below is
tried next. At code 0 or 15 only the inward neighbour is tried, and the code never wraps round
the 4-bit range. A winner becomes the held code, keeps its level on its own hold, and the next
neighbour in the same direction is tracked onto the other hold. The search stops at a loss, a
tie, or a win at code 0 or 15, so a search has at most 15 steps. At the end ``code`` is the held
code, ``det_en``, ``trk1``, ``trk2``, ``swap`` and ``strobe`` are low and ``done`` is high.

Counted from ``bias_ok``, the synchroniser takes two clock edges, one more edge enters the settle,
and the settle takes 40 cycles, so a start-up search ends 43 + 7 x steps cycles after ``bias_ok``.
For example, with the peak at code 10 the steps are 8 against 9 (9 wins), 9 against 10 (10 wins)
and 10 against 11 (10 wins), and ``done`` rises 43 + 3 x 7 = 64 clock edges after ``bias_ok``.
The longest start-up search, with the peak at code 0, has 9 steps and ends 106 edges after
``bias_ok`` (1.28 us). That is over the plan's first budget of 82 cycles but within the 1.5 us
that search_time allows, which is counted from the settling of the core current.

A re-track after a wake is counted the same way, 43 + 7 x steps cycles from ``bias_ok``. A recal
edge takes one cycle more, for the edge detector behind its synchroniser, so a re-track after
recal ends 44 + 7 x steps cycles after the recal edge. A re-track from one end of the range to
the other has 15 steps and takes 149 cycles (1.80 us) from the recal edge.

Modes
-----

Sleep and wake
~~~~~~~~~~~~~~

With ``en`` low, ``code``, ``det_en``, ``trk1``, ``trk2``, ``swap``, ``strobe``, ``done`` and
``core_en`` are forced low by gates, with no clock edge needed, so a clock that stops during the
sleep cannot leave the bank or the detector on. The state, the switch drives and the ``en`` and
``bias_ok`` synchronisers are cleared by ``en`` itself for the same reason, and stay cleared until
``en`` rises. A ``bias_ok`` that was high before the sleep therefore never counts after the wake,
even when the clock stopped before it could shift the low level in. The held code and the
climb's registers are not touched.

When ``en`` rises, ``core_en`` follows at once and the bias cell starts again from its header.
tune_fsm waits for the new ``bias_ok``, settles on the held code and re-tracks from it, with no
full search from code 8. A search that was cut short by the sleep holds its last winner, so that
is where the re-track starts. Note that ``code`` is reloaded from the held code on the first
clock edge after the wake, so when the clock stopped during a step the bank shows that step's
neighbour until then. Nothing tracks in that time, so it is harmless.

Override
~~~~~~~~

With ``override`` high, ``code`` = ``code_in`` at once through a gate, ``done`` is high, the
detector and the hold switches are off, and no search runs. The held code loads ``code_in`` on
every clock edge at which the ``override`` pin itself is high, while the state machine acts on
the synchronised copy. When ``override`` falls, the held code stays, the bank stays on it and
``done`` stays high, until a recal, a sleep or a reset.

The host must keep ``code_in`` steady across the edge after ``override`` falls, because that edge
may or may not load it. ``override`` must also stay high for at least 3 clock cycles, so that its
synchronised copy has stopped any search before the pin falls. A step that ended in between could
otherwise load its neighbour into the held code. An earlier version loaded the held code from the
synchronised copy, and the bank then followed ``code_in`` for two edges after the release
(failures/logic-override-release.rst).

Recal and supply dips
~~~~~~~~~~~~~~~~~~~~~

``recal`` passes a two-flop synchroniser and a third flop for its rising edge. When tune_fsm is
idle (``done`` high, ``en`` high, ``override`` low), a recal edge starts a re-track from the held
code: ``done`` falls, the held code is settled on for 40 cycles, and the hill climb runs as
above. A recal edge during a search restarts the re-track from the code held at that moment.
``recal`` has no effect while ``override`` is high.

If the synchronised ``bias_ok`` falls during a search (a supply dip), tune_fsm goes back to
waiting for ``bias_ok`` with the detector and hold switches off and ``done`` low. When ``bias_ok``
returns it settles again and searches from its held code, so it never ends on levels tracked
while the supply was low. A dip of ``bias_ok`` while idle leaves the code and ``done`` as they
are.

Simulation in ngspice
---------------------

``spice/search_logic.spice`` holds the subcircuit ``search_logic`` with the ports
``clk rst_n en override ci0 ci1 ci2 ci3 recal bias_ok cmp b0 b1 b2 b3 det_en trk1 trk2 swap strobe
done core_en vdd vss``. Its inputs go through adc_bridges with the threshold at half of ``{vdd}``,
the module runs in Icarus through d_cosim, and the outputs come back through dac_bridges at 0 V
and ``{vdd}`` with 100 ps edges. The bridges and the d_cosim instance are given 10 ps delays in
place of the XSPICE default of 1 ns.

``sim_args`` names ``tune_fsm.vvp`` without a folder, and ngspice looks for it in its working
directory. A deck that uses ``search_logic`` must therefore run in a folder that holds a copy of
``build/rtl/tune_fsm.vvp`` or a symlink to it. d_cosim maps the module's inputs and outputs in
port order, with vector bits MSB first, so the cosim input list has ``ci3`` before ``ci0`` and
the output list starts with ``b3``. The calibration bench and the modes bench run this subcircuit
in their whole-circuit transients (doc/calibration.rst).

Testbench
---------

``tests/rtl/tb_tune_fsm.sv`` runs the module in Icarus against ``benches/hold_path.sv``, a
behavioural model of everything between ``code`` and ``cmp``. The model holds the detector level
of each code, two hold capacitors that follow the level of the applied code while ``trk1`` or
``trk2`` is high, the swap crossbar, and the StrongARM, which decides a set time after the rising
edge of ``strobe`` with an input-referred offset added to its plus input. With ``swap`` low the
plus input is hold 1. The decision time is 2 ns, except in the varied set and the interrupted
re-tracks below, where each case draws it from 0.5 to 11.5 ns.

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
peak by about 0.1 code, so it falls on codes and between them.

Start-up searches
~~~~~~~~~~~~~~~~~

Each start-up case resets the module and raises ``bias_ok`` in mid-cycle. The cases are:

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

Re-tracks and interruptions
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the cases below starts with an override. ``override`` rises 0.3 of a cycle after an edge with
another code on ``code_in``, which must reach ``code`` within 10 ps with ``done`` high and the
detector and hold switches low. ``code_in`` then moves to the start code in mid-cycle, and the
bank must follow at once and hold it for three edges. ``override`` falls, ``code_in`` moves again
a fifth of a cycle later, and for four edges the bank must stay on the start code with ``done``
high.

.. list-table::
   :header-rows: 1

   * - case
     - what it does
     - cases
   * - recal
     - recal from every code 0 to 15, over the nominal lscale sweep (121 values) and the 9
       offsets, share and slope taking each of their values in turn
     - 17424
   * - sleep
     - ``en`` falls during a re-track, the clock stopped in half of the cases (back before
       ``en`` in half of those, after it in the others), ``bias_ok`` falls 2 to 30 ns later
       (after the clock stopped, where it does), 3 to 80 cycles of sleep, the new ``bias_ok``
       3 to 80 cycles after the wake
     - 400
   * - recal in search
     - a second recal edge during a re-track
     - 200
   * - dip
     - ``bias_ok`` low for 249 cycles (3 us) during a re-track
     - 200
   * - override in search
     - ``override`` to a random code during a re-track, held for 3 to 8 cycles
     - 200

The interrupted cases use a varied tank, a random start code and a recal, and break in at a
random cycle and phase between the settle and the last decision. While ``en`` or ``bias_ok`` is
low the detector gives wrong levels, a false peak eight codes from the best with steep sides,
and a hold that is tracking takes them at once, so a search that went on through a sleep or a dip
would end far from the best code. With the override before each recal, sleep, recal in search,
dip and override in search, and the 200 overrides during a search, 18,624 overrides are checked.

Checks
~~~~~~

Every search and re-track is checked for the following:

- The settle is on the right code: 8 at start-up, the start code after a recal, and a code that
  the interrupted search had held after a sleep or a second recal.
- The final code equals that of a reference hill climb written in the bench, started from that
  code on the same comparator: the held code keeps its hold, the neighbour is tracked onto the
  other, it is compared once straight and once crossed, and each swap shares charge. ``done``
  must rise exactly 43 + 7 x steps cycles after ``bias_ok`` (44 + 7 x steps after a recal edge),
  with the reference's number of steps.
- The final code is within the tie window of the best code (below).
- A start-up search ends within 124 cycles of ``bias_ok`` (1.5 us at 82.944 MHz). A search over
  the plan's 82 cycles is counted in ``late_82`` and fails nothing. The longest re-track is
  printed as ``longest_retrack_cycles`` and no re-track is bounded by time here.
- Three cycles after ``done`` the code is unchanged and ``det_en``, ``trk1``, ``trk2``, ``swap``
  and ``strobe`` are low.

The mode cases also check every output in sleep and at the wake (``core_en`` high and ``done``
low as ``en`` rises, nothing tracking before the new ``bias_ok``), that ``done`` stays low through
a dip, that ``core_en`` is low in reset and high after a search, and that an override during a
search stops it for good, with the code and ``done`` held for 12 edges after the release.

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
window is 0.19 dB, and a start-up search over the nominal lscale sweep then loses at most 0.36 dB
against the best code (lscale 0.875, where the search stops at code 8 with the best at 12, in a
scratch run of ``benches/search_levels.sv`` on the working tree). The tank is
that flat because its loaded Q is near 4. With the window cut to 0.8 of this bound, 1,802 of the
25,682 correct cases fail the check (430 of the 7,258 start-up searches), in a scratch copy of the
testbench run on the working tree, so the bound is not loose.

Reset test
----------

``tests/rtl/tb_tune_fsm_reset.sv`` starts at time zero with nothing in the module initialised,
``rst_n`` low, ``en`` high, ``override`` and ``recal`` low and the clock running. From the first
clock edge on, every output, ``core_en`` included, is looked at just after each rising edge and in
mid-cycle, and any X or Z is counted in ``unknown_outputs``. A register left out of the reset
shows up there, because it is still X when the first edge in reset has passed. Note that a
register that never reaches an output before it is written, such as ``first_win``, cannot be
seen this way.

The test then runs 300 start-up searches against random levels and offsets (seeds fixed in the
file) and asserts ``rst_n`` at a random cycle and phase of each. One reset in four falls in the
first 8 cycles after the release, while ``bias_ok`` is awaited, and the rest anywhere up to 8
cycles past the longest search (106 cycles). ``code`` must be 8 and ``done``, ``det_en``,
``trk1``, ``trk2``, ``swap``, ``strobe`` and ``core_en`` low 10 ps after ``rst_n`` falls, on
every edge while it is low, and on the first edge after its release. ``core_en`` must be high on
the second edge after the release, when the reset synchroniser lets go. In half the trials
``bias_ok`` stays high through the reset, so that the first edge after the release also shows
that the ``bias_ok`` synchroniser was cleared. A reset that fails any of these counts once in
``reset_failures``. The phase of the search at each reset is read from the outputs, and the test
stops with an error if any phase got no reset. In the run below the resets fell as follows:

============== ===================================================== ======
phase          outputs when ``rst_n`` falls                          resets
============== ===================================================== ======
bias_wait      all low (waiting for ``bias_ok``)                     38
settle         ``trk1`` and ``trk2`` (the 40-cycle wait)             120
track          one of ``trk1``, ``trk2``                             30
first_strobe   ``strobe`` with ``swap`` low                          11
swap           ``swap`` with ``strobe`` low (cycles 5 and 7)         28
second_strobe  ``strobe`` with ``swap`` high                         6
after_done     ``done``                                              67
============== ===================================================== ======

The reset test holds ``en`` high and ``override`` and ``recal`` low throughout. Sleep, override
and recal from a running search are covered by the testbench above.

Logic bench
-----------

``benches/logic.py`` compiles both tests with ``iverilog -g2012``, runs them into
``$SIGNOFF_DIR`` (or build/logic, or the folder given with ``--out``), and prints the figures
below. It stops with an error when a test does not compile, stops with an error or leaves out a
figure. Each test bounds its own searches by a count of clock cycles. ``--rtl`` points it at
another copy of the module. It is the ``logic`` command bench of the sign-off, with no corners,
and ``tests/test_logic.py`` runs it outside the sign-off too.

======================== ================================================== ======
figure                   meaning                                            result
======================== ================================================== ======
failures                 failing cases of the testbench plus failing resets 0
unknown_outputs          checked moments with an X or Z on an output        0
cases                    cases of the testbench                             25682
cases_startup            start-up searches                                  7258
cases_recal              recals from an overridden code                     17424
cases_override           overrides                                          18624
cases_sleep              sleeps during a re-track                           400
cases_recal_in_search    recals during a re-track                           200
cases_dip                ``bias_ok`` dips during a re-track                 200
cases_override_in_search overrides during a re-track                        200
late_82                  start-up searches over the plan's 82 cycles        1937
longest_cycles           longest start-up search, ``bias_ok`` to ``done``   106
longest_retrack_cycles   longest re-track after recal, recal to ``done``    149
resets                   resets during a search or after it                 300
======================== ================================================== ======

The results are from ``python3 benches/logic.py`` on the working tree of the modes (RTL in
Icarus), which took 18.7 s of CPU time. The logic bench of the CI run of commit b1cbb6f, on the
same RTL, gave the same 25,682 cases with 0 failures, and caught the search slip with the same
count. The worst loss against the best code over all cases was
0.95 dB (``worst_loss_db`` in the testbench's log). A scratch copy of the testbench that prints
each new worst case placed it in a re-track from code 6 at lscale 0.865 with a -6 mV offset, share 0.90 and 25 mV/dB, which stays at code 6 with the best
at 12. The worst start-up search lost 0.73 dB, at lscale 0.80 with the same comparator, where it
stops at code 10 with the best at 15. Both come from extreme cases within the tie window, not
from a logic fault, and no row reads them. The start-up searches over 82 cycles are those that
take 6 steps or more, which end at code 4 or below or at 13 or above.

The planted search slip (``tests/faults/tune_fsm_search_slip.patch``, a neighbour that wins on
either comparison) fails 19,158 of the 25,682 cases, from the same bench run on a patched copy of
the working tree's RTL (``--rtl``).

Search levels for the model bench
---------------------------------

``benches/search_levels.sv`` runs the module with the same hold path against levels from a
file, for the model bench::

    vvp build/rtl/search_levels.vvp +levels=FILE +offset_mv=X +share=Y

FILE holds 16 lines, the level of codes 0 to 15 in volts. The run resets the module, raises
``bias_ok`` in mid-cycle and prints ``final_code = N`` and ``cycles = N`` for the start-up
search, counted from the rising edge of ``bias_ok`` to that of ``done``. A host then overrides
the bank to code 0 for 8 cycles, releases ``override`` for 8 cycles and raises ``recal`` for 4,
each half a cycle after an edge, and the run prints ``retrack_from_0_code`` and
``retrack_from_0_cycles``, counted from the recal edge. The same follows from code 15.

The run stops with an error when a plusarg is missing or ``share`` is outside (0, 1], the file
cannot be read or holds anything but 16 levels, an output is X or Z at a falling clock edge
after the first edge in reset, the override does not reach the bank or is not kept after the
release, ``done`` does not fall within 16 cycles of a recal, ``done`` has not risen 1000 cycles
after ``bias_ok`` or a recal, or the result is not held 4 cycles after ``done``.
