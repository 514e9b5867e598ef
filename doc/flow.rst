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
``DIE_AREA``, ``CORE_AREA``        80 by 80 um, core 5 um in              62% utilisation, see Results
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

.. list-table::
   :header-rows: 1

   * - port
     - constraint
     - reason
   * - rst_n, en, override, code_in, recal, bias_ok
     - input delay 0, max delay of one period from the port, no hold check
     - asynchronous, with no cycle relation to ``clk``
   * - en, override, code_in to the outputs
     - max delay of one period, less the output delay below
     - they gate the outputs with no clock, so the bank, detector and core follow them with the
       clock stopped
   * - cmp
     - input delay 9.8 ns max, 0 min
     - the comparator's schematic decides within 9 ns of strobe at ss_cold, and ``cmp`` may
       change right after the edge. The drawn cell's slowest decision at ss_cold (11.9 ns with
       1 mV at 0.60 V) comes after the 9.8 ns and after the sampling edge, where ``cmp_seen``
       keeps the previous decision
   * - outputs
     - output delay 2.4 ns max, 0 min
     - the bank and hold switches settle over several cycles, so only the skew is bounded

The asynchronous inputs need the input delay of 0 as well as the max delay, or a synchroniser's
first stage shows as an unconstrained endpoint and drops out of the worst slack
(failures/flow-async-inputs.rst). A single-cycle bound is safe for each of them. ``rst_n``
clears only the two flip-flops of the reset synchroniser and is released through them. ``en``
clears its own synchroniser, the ``bias_ok`` synchroniser, the state and the switch drives, and
its release may land on either side of an edge, because every one of those registers loads its
cleared value anyway while ``en_sync`` is low. ``bias_ok``, ``override`` and ``recal`` enter
two-flop synchronisers. ``override`` and ``code_in`` also load the held code directly, which is
safe because ``code_in`` must be steady whenever ``override`` changes.

``cmp`` enters one flip-flop, ``cmp_seen``, and nothing else, so its late arrival bounds a single
path. The second stage of the reset synchroniser clears every other register, so the flow times
its release as recovery and removal checks, in the path group ``asynchronous``.

The 5% on-chip variation derate (``set_timing_derate -early 0.95`` and ``-late 1.05``) covers
cells and nets, in the clock and the data paths alike.

How the figures are made
------------------------

Timing is reported in a fresh OpenROAD session for each corner, with only that corner's Liberty
loaded, the final database (``6_final.odb``), the committed SDC and the flow's SPEF
(``6_final.spef``). Each session prints the worst setup and hold slack over every path group, the
max-delay paths of the asynchronous inputs, the port-to-port paths and the recovery and removal
checks included, and keeps ``check_setup``, the worst paths and the slew and capacitance
violators in its log.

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

A last OpenROAD session (``flow/registers.tcl``, with the slow Liberty) reads ``6_final.odb``
and walks the routed netlist forward from the ``cmp`` and ``rst_n`` ports through every cell
that is not a register, stopping at registers (OpenSTA's ``all_registers``). It prints two
counts:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - must be
   * - cmp_registers
     - registers that ``cmp`` reaches through logic alone
     - 1
   * - rst_n_unsynchronised_registers
     - registers that ``rst_n`` reaches, less the two of the reset synchroniser
     - 0

The synchroniser is recognised from the netlist rather than by name: two registers that
``rst_n`` reaches at their reset pins alone, the first with a constant on D and the second with
the first one's output on D, looking back through buffers. odb escapes the brackets of a bus bit
while OpenSTA does not, and a first version of the script missed every bus bit for that reason
(failures/flow-register-names.rst). The flow bench stops with an error when either count is
missing. No row of signoff/dubla.toml reads them.

Results
-------

From the flow bench of the CI run of commit d43144b. Timing is on the routed layout with the
flow's SPEF.

============================== ==========
figure                         value
============================== ==========
violations                     0
setup_slack_slow_ns            0.6985
setup_slack_fast_ns            1.6643
hold_slack_slow_ns             0.3195
hold_slack_fast_ns             0.1410
derate_pct                     5.00
cells                          279
cmp_registers                  1
rst_n_unsynchronised_registers 0
core_area_um2                  4754.6
============================== ==========

The worst setup path at both corners is now ``cmp`` into ``cmp_seen``. At the slow corner
``cmp`` arrives 9.8 ns after the edge and passes the input buffer and a delay cell that hold
repair put in (``cmp`` may change right after the edge), and it reaches the flip-flop at
11.35 ns against 12.05 ns required. Before the modes, ``cmp`` drove about twenty registers
through the select of the second comparison, and the worst slow-corner setup slack was 0.279 ns
(the CI run of 90bf295, doc/failures/logic-late-cmp.rst). The worst hold slack at both corners is
the removal check of the reset synchroniser's second stage at ``recal_sync[1]``. The cell count
was 241 before the modes (the CI run of 90bf295) and is 279 now, and the utilisation reported by
the flow is 62% (2,953 um2 of cells).

The flow itself took 197 s of user CPU time and 169 s of wall time in that run, beside the rest of
CI, of which global and detailed routing took 32 and 70 s. On an idle machine four runs of the first version took
121 to 159 s of user time.

Limitations
-----------

The SPEF comes from the flow's single RC corner (the platform's OpenRCX rules), so the slow and
fast corners differ here only in their Liberty. The fast-corner hold slack of 0.14 ns, a removal
check on the reset synchroniser's output, is the figure to watch if minimum-RC parasitics are
added. No Liberty of sky130_fd_sc_hd is characterised at 1.98 V, so the fast corner stops at
1.95 V.
