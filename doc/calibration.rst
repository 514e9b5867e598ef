Top level and calibration bench
===============================

The top level (spice/dubla.spice) is hand-written SPICE. ``dubla_analog`` wires the five leaf cells and the four coils, and ``dubla`` adds the search logic, so the same analog netlist serves the transient with the logic and the AC runs with the code forced. lna_core and cap_bank are simulated from their extracted layouts and the other three cells from their schematics.

.. list-table:: Top-level ports of ``dubla``
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfp, rfn
     - in
     - RF input after the board's Lg
   * - outp, outn
     - out
     - to the mixer, DC at vdd through the load coils
   * - clk
     - in
     - 82.944 MHz, needed during calibration only
   * - rst_n
     - in
     - asynchronous reset, low active, released by the host once vdd is final
   * - done
     - out
     - high once the code is final
   * - code0 to code3
     - out
     - the bank code (code3 is the MSB), held until the next reset
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The search logic (spice/search_logic.spice) runs rtl/tune_fsm.sv in Icarus through ngspice's d_cosim. Its inputs pass adc_bridges with the threshold at half the supply, and its outputs dac_bridges with 100 ps edges. Each block buffers the logic lines with its own kit inverters, so no ideal element sits between two analog blocks.

How the bench runs
------------------

benches/calibration.py is a command bench. At each corner and lscale it writes two decks into its run folder and runs them in ngspice on one thread.

1. The transient ramps the supply from zero in 0.2 us with every node at zero, releases rst_n at the end of the ramp and feeds a -25 dBm, 1.9 GHz tone from the 100 ohm source through Lg. It stops 0.15 us after done rises (an ngspice breakpoint on done, then a second one 0.15 us later), or at 2.2 us if done never rises, which the bench reports as an error. Running on to a fixed 2.2 us only repeated the held code and cost about a third of the CPU time. The single-ended variant's bench is the same with DUBLA_VARIANT=se: the tone comes from a 50 ohm source into pad rf, through the balun, and out of its secondary through the board's two Lg (lg_se, 14 nH). The clock runs from time zero (see doc/failures/calibration-reset-without-edge.rst).
2. The AC run takes the same analog netlist with the detector off, as in receive, and the code forced to each of the 16 values, and gives the gain from the source EMF to the loaded output at 1.9 GHz.

The bench then prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - AC gain at the code the search left
   * - loss_db
     - best code's gain less gain_db
   * - mid_loss_db
     - best code's gain less code 8's
   * - search_us
     - done, less the time at which the core current (through the two degeneration coils, averaged over 20 RF periods) last entered its 5% band
   * - power_mw
     - supply power averaged from 50 ns after done to the end of the run
   * - bias_ok_us, settle_us, done_us, wait_end_us
     - times after the end of the ramp
   * - hold1_v, hold2_v
     - both held levels at the end of the bias wait, before the first neighbour is tracked
   * - wait_drift_mv
     - how far the detector level moved over the last 6 cycles of the bias wait, with code 8 on the bank; a level still moving then favours every code tracked later
   * - cosim_backsteps, cosim_backstep_ps
     - count and largest size of the analog backsteps behind the logic (doc/failures/calibration-cosim-backsteps.rst)
   * - cpu_s
     - CPU time of the two ngspice runs

A run fails, printing no figure, when done never rises, a code bit is not at a logic level at the end, the core current never settles, ngspice reports an error, or a file is missing or unreadable.

``make ramp20`` repeats the run at tt and lscale 1.0 with a 20 us supply ramp, and writes its record to doc/records/ramp20_tt.txt.

Note that the power includes the bias, the core and the leakage of the detector and comparator. The search logic is simulated in Icarus and draws nothing in ngspice, so its standard cells' power is not in the figure.
