`timescale 1ns/1ps

// Reset test of tune_fsm: known outputs from the first clock edge in reset on, and the reset
// state after resets at random moments of a search
module tb_tune_fsm_reset;

  localparam real PERIOD = 1000.0 / 82.944;
  localparam int TRIALS = 300;
  localparam int LONGEST_SEARCH = 106;

  // Nothing in the module is initialised: rst_n goes low at time zero, and every output must be
  // known from the first edge after that.
  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic override;
  logic [3:0] code_in;
  logic recal;
  logic bias_ok;
  logic cmp;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done, core_en;

  tune_fsm dut (.*);
  hold_path path (.code, .trk1, .trk2, .swap, .strobe, .cmp);

  always #(PERIOD / 2.0) clk = !clk;

  int unsigned seed = 19019;
  int unknown_outputs = 0;
  int reset_failures = 0;
  int resets = 0;
  bit watching = 1'b0;

  // what the outputs say the search was doing when rst_n fell
  typedef enum int {BIAS_WAIT, SETTLE, TRACK, FIRST, SWAP, SECOND, FINISHED} phase_t;
  int hits [0:6];
  string names [0:6] = '{"bias_wait", "settle", "track", "first_strobe", "swap", "second_strobe",
                         "after_done"};

  initial begin
    rst_n = 1'b0;
    en = 1'b1;
    override = 1'b0;
    code_in = 4'd3;
    recal = 1'b0;
    bias_ok = 1'b0;
    watching = 1'b1;
  end

  function automatic string outputs_now();
    return $sformatf("code %b det_en %b trk %b%b swap %b strobe %b done %b core_en %b",
                     code, det_en, trk1, trk2, swap, strobe, done, core_en);
  endfunction

  function automatic bit look(input string moment);
    if ($isunknown({code, det_en, trk1, trk2, swap, strobe, done, core_en})) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("UNKNOWN %s at %.3f ns: %s", moment, $realtime, outputs_now());
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // just after every edge and in mid-cycle
  always @(posedge clk) begin
    #0.001;
    if (watching) void'(look("after an edge"));
  end
  always @(negedge clk)
    if (watching) void'(look("mid-cycle"));

  function automatic bit in_reset_state();
    return code === 4'd8 && {det_en, trk1, trk2, swap, strobe, done, core_en} === 7'b0;
  endfunction

  function automatic phase_t phase_now();
    if (done === 1'b1) return FINISHED;
    if (strobe === 1'b1) return swap === 1'b1 ? SECOND : FIRST;
    if (trk1 === 1'b1 && trk2 === 1'b1) return SETTLE;
    if (swap === 1'b1) return SWAP;
    if (trk1 === 1'b1 || trk2 === 1'b1) return TRACK;
    return BIAS_WAIT;
  endfunction

  function automatic real fraction();
    return ($urandom(seed) % 1000) / 1000.0;
  endfunction

  task automatic random_levels();
    int peak, step_uv;
    peak = $urandom(seed) % 16;
    step_uv = 2000 + $urandom(seed) % 10000;
    for (int index = 0; index < 16; index++)
      path.level[index] = 0.8 - step_uv * 1.0e-6 * ((index > peak) ? index - peak : peak - index);
    path.offset_mv = (int'($urandom(seed) % 1001) - 500) * 1.0e-2;
  endtask

  initial begin
    int cycles, held_edges;
    bit bias_early, good;
    phase_t phase;
    string reason;

    // the reset from time zero
    foreach (hits[index]) hits[index] = 0;
    @(posedge clk);
    #0.001;
    if (!in_reset_state()) begin
      reset_failures++;
      $display("RESET FAIL at the first edge: %s", outputs_now());
    end
    repeat (2) @(posedge clk);

    for (int trial = 0; trial < TRIALS; trial++) begin
      random_levels();

      // Release at a random phase. bias_ok either stayed high through the reset, which the
      // synchroniser must not pass on at the first edge, or rises a few cycles later.
      bias_early = $urandom(seed) % 2;
      if (bias_early) bias_ok = 1'b1;
      #(PERIOD * (0.05 + 0.9 * fraction())) rst_n = 1'b1;
      if (!bias_early)
        fork
          begin
            #(PERIOD * (0.5 + 6.0 * fraction()));
            if (rst_n) bias_ok = 1'b1;
          end
        join_none

      // the first edge after the release
      @(posedge clk);
      #0.001;
      if (!in_reset_state()) begin
        reset_failures++;
        $display("RESET FAIL on the first edge after release %0d: %s", trial, outputs_now());
      end

      // the core switches on with the synchroniser's second stage
      @(posedge clk);
      #0.001;
      if (core_en !== 1'b1) begin
        reset_failures++;
        $display("RESET FAIL on the second edge after release %0d: %s", trial, outputs_now());
      end

      // reset at a random moment of the search or after it, one in four while bias_ok is awaited
      cycles = (trial % 4 == 0) ? $urandom(seed) % 8 : $urandom(seed) % (LONGEST_SEARCH + 8);
      repeat (cycles) @(posedge clk);
      #(PERIOD * (0.05 + 0.9 * fraction()));
      phase = phase_now();
      hits[phase]++;
      rst_n = 1'b0;
      resets++;

      // at once, on every edge in reset, and with bias_ok dropped in half the trials
      good = 1'b1;
      reason = "";
      #0.01;
      if (!in_reset_state()) begin
        good = 1'b0;
        reason = "as rst_n fell";
      end
      if ($urandom(seed) % 2) bias_ok = 1'b0;
      held_edges = 1 + $urandom(seed) % 3;
      repeat (held_edges) begin
        @(posedge clk);
        #0.001;
        if (!in_reset_state()) begin
          good = 1'b0;
          reason = "on an edge in reset";
        end
      end
      if (!good) begin
        reset_failures++;
        $display("RESET FAIL %0d during %s, %s: %s", trial, names[phase], reason, outputs_now());
      end
    end

    // a reset test that missed a phase of the search proves nothing about it
    foreach (hits[index]) begin
      $display("resets_%s = %0d", names[index], hits[index]);
      if (hits[index] == 0) $fatal(1, "no reset during %s", names[index]);
    end
    $display("resets = %0d", resets);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish(0);
  end

endmodule
