`timescale 1ns/1ps

// tune_fsm against given detector levels, for the model bench:
//   vvp search_levels.vvp +levels=FILE +offset_mv=X +share=Y
// The start-up search prints final_code and cycles (from bias_ok). A host then re-tracks from an
// overridden code 0 and 15, and each re-track prints retrack_from_N_code and _cycles (from recal).
module search_levels;

  localparam real PERIOD = 1000.0 / 82.944;
  localparam int CYCLE_LIMIT = 1000;
  localparam int OVERRIDE_CYCLES = 8;
  localparam int RELEASE_CYCLES = 8;
  localparam int RECAL_CYCLES = 4;
  localparam int START_LIMIT = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic override = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic recal = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done, core_en;
  logic checking = 1'b0;
  logic [3:0] starts [2] = '{4'd0, 4'd15};

  tune_fsm dut (.*);
  hold_path path (.code, .trk1, .trk2, .swap, .strobe, .cmp);

  always #(PERIOD / 2.0) clk = !clk;

  // Every output known from the first edge in reset on. Icarus 13 gives a wrong $isunknown of an
  // inline concatenation once the re-track task runs, so the check reads a wire.
  wire [10:0] outputs = {code, det_en, trk1, trk2, swap, strobe, done, core_en};

  always @(negedge clk)
    if (checking && $isunknown(outputs))
      $fatal(1, "unknown output at %.3f ns: code %b det_en %b trk %b%b swap %b strobe %b done %b core_en %b",
             $realtime, code, det_en, trk1, trk2, swap, strobe, done, core_en);

  task automatic read_levels(input string name);
    integer file, count;
    string line, word;
    real value;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open levels file %s", name);
    count = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%f%s", value, word) == 2) begin
        $fatal(1, "%s: '%s' follows a level", name, word);
      end else if ($sscanf(line, "%f", value) == 1) begin
        if (count >= 16) $fatal(1, "%s holds more than 16 levels", name);
        path.level[count] = value;
        count++;
      end else if ($sscanf(line, "%s", word) == 1) begin
        $fatal(1, "%s: '%s' is not a level", name, word);
      end
    end
    $fclose(file);
    if (count != 16) $fatal(1, "%s holds %0d levels, 16 expected", name, count);
  endtask

  // clock edges, counted on from cycles, until done reads as wanted
  task automatic wait_done(input logic wanted, input int limit, input string what, inout int cycles);
    while (done !== wanted && cycles < limit) begin
      @(posedge clk);
      cycles++;
      #0.001;
    end
    if (done !== wanted) $fatal(1, "done not %b %0d cycles after %s", wanted, limit, what);
  endtask

  task automatic check_held(input string what);
    repeat (4) @(posedge clk);
    #0.001;
    if ($isunknown(code) || done !== 1'b1 || det_en !== 1'b0)
      $fatal(1, "result not held after %s: code %b done %b det_en %b", what, code, done, det_en);
  endtask

  // Override, release and recal change half a cycle after an edge, as a host clocked apart would
  task automatic retrack(input logic [3:0] start, output int final_code, output int cycles);
    // bank on code_in at once, with no search
    #(PERIOD / 2.0) code_in = start;
    override = 1'b1;
    #0.001;
    if (code !== start) $fatal(1, "override: code %0d, not code_in %0d", code, start);
    repeat (OVERRIDE_CYCLES) @(posedge clk);
    #0.001;
    if (code !== start || done !== 1'b1) $fatal(1, "override held: code %0d done %b", code, done);

    // the held code stays after the release
    #(PERIOD / 2.0) override = 1'b0;
    repeat (RELEASE_CYCLES) @(posedge clk);
    #0.001;
    if (code !== start || done !== 1'b1)
      $fatal(1, "override released at %0d: code %0d done %b", start, code, done);

    // recal pulse, then done low through the synchroniser and high at the end
    #(PERIOD / 2.0) recal = 1'b1;
    fork
      begin
        repeat (RECAL_CYCLES) @(posedge clk);
        #(PERIOD / 2.0) recal = 1'b0;
      end
    join_none
    cycles = 0;
    wait_done(1'b0, START_LIMIT, $sformatf("recal from %0d", start), cycles);
    wait_done(1'b1, CYCLE_LIMIT, $sformatf("recal from %0d", start), cycles);
    final_code = code;
    check_held($sformatf("the re-track from %0d", start));
  endtask

  initial begin
    string levels_file;
    real offset_mv, share;
    int cycles, final_code;

    if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "missing +levels=FILE");
    if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "missing +offset_mv=X");
    if (!$value$plusargs("share=%f", share)) $fatal(1, "missing +share=Y");
    if (!(share > 0.0 && share <= 1.0)) $fatal(1, "share %f outside (0, 1]", share);
    read_levels(levels_file);
    path.offset_mv = offset_mv;
    path.share = share;

    // reset, then bias_ok in mid-cycle
    @(posedge clk);
    checking = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 2.0) bias_ok = 1'b1;

    cycles = 0;
    wait_done(1'b1, CYCLE_LIMIT, "bias_ok", cycles);
    check_held("done");
    $display("final_code = %0d", code);
    $display("cycles = %0d", cycles);

    foreach (starts[index]) begin
      retrack(starts[index], final_code, cycles);
      $display("retrack_from_%0d_code = %0d", starts[index], final_code);
      $display("retrack_from_%0d_cycles = %0d", starts[index], cycles);
    end
    $finish(0);
  end

endmodule
