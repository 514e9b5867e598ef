`timescale 1ns/1ps

// tune_fsm against given detector levels, for the model bench:
//   vvp search_levels.vvp +levels=FILE +offset_mv=X +share=Y
module search_levels;

  localparam real PERIOD = 1000.0 / 82.944;
  localparam int CYCLE_LIMIT = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done;
  logic checking = 1'b0;

  tune_fsm dut (.*);
  hold_path path (.code, .trk1, .trk2, .swap, .strobe, .cmp);

  always #(PERIOD / 2.0) clk = !clk;

  // every output known from the first edge in reset on
  always @(negedge clk)
    if (checking && $isunknown({code, det_en, trk1, trk2, swap, strobe, done}))
      $fatal(1, "unknown output at %.3f ns: code %b det_en %b trk %b%b swap %b strobe %b done %b",
             $realtime, code, det_en, trk1, trk2, swap, strobe, done);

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

  initial begin
    string levels_file;
    real offset_mv, share;
    int cycles;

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
    do begin
      @(posedge clk);
      cycles++;
      #0.001;
    end while (done !== 1'b1 && cycles < CYCLE_LIMIT);
    if (done !== 1'b1) $fatal(1, "done not high %0d cycles after bias_ok", CYCLE_LIMIT);

    // the result must stay
    repeat (4) @(posedge clk);
    #0.001;
    if ($isunknown(code) || done !== 1'b1 || det_en !== 1'b0)
      $fatal(1, "result not held after done: code %b done %b det_en %b", code, done, det_en);

    $display("final_code = %0d", code);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
