Flow of the search logic
========================

tune_fsm goes from RTL to a routed layout through the stock OpenROAD-flow-scripts flow on the
sky130hd platform (cells sky130_fd_sc_hd), with no copy of the platform in the repository.
``flow/run.sh WORK`` runs the whole flow into a work folder under ``build/`` and then reports the
routed result. ``benches/flow.py`` calls it and prints the figures of the flow rows, and signoff
runs it as a command bench with no analog corner.

Running it
----------

==================================== ========================================================
command                              what it does
==================================== ========================================================
``python3 benches/flow.py``          flow and reports in ``$SIGNOFF_DIR/work``, or in
                                     ``build/flow/work`` outside signoff, then the figures
``flow/run.sh build/flow/work``      the same flow and reports, with the raw report lines
==================================== ========================================================

Every run starts from an empty work folder. The flow's own log is ``flow.log`` there, with the
step logs and reports under ``logs/`` and ``reports/``. The script refuses a work folder inside
the source tree, limits itself to 2 cores and sets ``TMPDIR=/tmp``, because Yosys's abc can hang
with a long temporary path.

Settings
--------

================================== ====================================== ==============================================
setting                            value                                  why
================================== ====================================== ==============================================
``CORNERS``                        slow fast                              the flow repairs setup and hold at both corners
``SLOW_LIB_FILES``                 ss_100C_1v60                           1.60 V and 100 C, beyond 1.62 V and 85 C
``FAST_LIB_FILES``                 ff_n40C_1v95                           the kit's fastest, 0.03 V short of 1.98 V
``DIE_AREA``, ``CORE_AREA``        80 by 80 um, core 5 um in              about 45% utilisation, room for RTL changes
``HOLD_SLACK_MARGIN``              0.1 ns                                 hold is met with margin at the fast corner
``SETUP_SLACK_MARGIN``             0.1 ns                                 same for setup
``TNS_END_PERCENT``                100                                    every failing endpoint is repaired
``OR_SEED``                        1                                      the detailed router's only seed, fixed
================================== ====================================== ==============================================

Synthesis uses the platform's default typical Liberty. With a 12 ns period and a few dozen
registers, the default abc script is good enough, so ``SYNTH_ARGS`` is left alone.

Constraints
-----------

The clock is 82.944 MHz (period 12.056 ns) on ``clk``, with 0.2 ns of setup uncertainty and
0.05 ns for hold. Inputs are driven by a buf_2 and every output drives 50 fF.

=========== ===================================== ==================================================
port        constraint                            reason
=========== ===================================== ==================================================
rst_n       max delay of one period, no hold      released at any phase, and harmless because every
                                                  register is idle in WAIT_BIAS while bias_ok is low
bias_ok     max delay of one period, no hold      asynchronous, it only enters the two-flop
                                                  synchroniser
cmp         input delay 9.8 ns max, 0 min         the comparator decides up to 9 ns after strobe at
                                                  ss_cold, and may change right after the edge
outputs     output delay 2.4 ns max, 0 min        the bank and hold switches settle over several
                                                  cycles, so only the skew is bounded
=========== ===================================== ==================================================

The 5% on-chip variation derate (``set_timing_derate -early 0.95`` and ``-late 1.05``) covers
cells and nets, in the clock and the data paths alike.

How the figures are made
------------------------

Timing is reported in a fresh OpenROAD session for each corner, with only that corner's Liberty
loaded, the final database (``6_final.odb``), the committed SDC and the flow's SPEF
(``6_final.spef``). Each session prints the worst setup and hold slack over every path group,
the max-delay paths from ``rst_n`` and ``bias_ok`` included, and keeps ``check_setup``,
the worst paths and the slew and capacitance violators in its log.

The derate is measured rather than copied from the SDC. The same session times the clock pins of
every register and the worst register-to-register paths again after ``unset_timing_derate``, and
the ratio of the arrival times gives the derate that was applied. A derate on cells alone, for
example, reads about 4.97% and fails the row. ``derate_pct`` is the smaller of the late and the early
figure over both corners.

``violations`` adds up three counts taken on the final layout:

* detailed-route DRC, the larger of the router's last report and a fresh ``check_drc`` on
  ``6_final.odb``,
* nets with antenna violations (``check_antennas``),
* signal nets with two or more pins and no wire.

``cells`` counts logic cells, so taps, fill and decap are left out.

Results
-------

From the CI run of commit 90bf295 (the flow bench under ``signoff run``):

==================== ==========
figure               value
==================== ==========
violations           0
setup_slack_slow_ns  0.279
setup_slack_fast_ns  1.471
hold_slack_slow_ns   0.345
hold_slack_fast_ns   0.048
derate_pct           5.00
cells                241
core_area_um2        4754.6
==================== ==========

The worst setup paths at the slow corner start at ``cmp``, which may arrive 9.8 ns after the
clock edge, and pass an XOR and a two-level select into ``trial``, ``held_on_two`` and the
registered outputs. tune_fsm works out both outcomes of the second comparison before ``cmp``
arrives, so that path stays short (doc/failures/logic-late-cmp.rst). With ``cmp`` at half a
period, as first constrained, the logic had 198 cells. Working out both outcomes adds about
forty cells.

The flow itself took 182 s of user CPU time and 143 s of wall time in that run, with the rest of
CI sharing the machine. On an idle machine four runs of the first version took 121 to 159 s of
user time. Global and detailed routing take about 60 s of the wall time.

Limitations
-----------

The SPEF comes from the flow's single RC corner (the platform's OpenRCX rules), so the slow and
fast corners differ here only in their Liberty. The fast-corner hold slack of 0.05 ns is the
figure to watch if minimum-RC parasitics are added. No Liberty of sky130_fd_sc_hd is
characterised at 1.98 V, so the fast corner stops at 1.95 V.
