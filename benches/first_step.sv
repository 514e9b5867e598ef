`timescale 1ns/1ps

// tune_fsm from power-up to the first decision's sampling edge, with the clock, reset and
// bias_ok of the comparator's first-comparison bench; prints every change of the comparator's
// drives and of code[0] as "time trk1 trk2 swap strobe code0"
module first_step;

  real period = 1000.0 / 82.944;
  real reset_ns = 200.0;
  real bias_ok_ns = 250.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done, core_en;

  tune_fsm dut (
    .clk, .rst_n, .en(1'b1), .override(1'b0), .code_in(4'd0), .recal(1'b0), .bias_ok, .cmp(1'b0),
    .code, .det_en, .trk1, .trk2, .swap, .strobe, .done, .core_en
  );

  initial begin
    #(period / 2);
    forever begin
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period / 2);
    end
  end

  initial begin
    if (!$value$plusargs("reset_ns=%f", reset_ns)) reset_ns = 200.0;
    if (!$value$plusargs("bias_ok_ns=%f", bias_ok_ns)) bias_ok_ns = 250.0;
    $display("period %0.4f", period);
    #(reset_ns) rst_n = 1'b1;
    #(bias_ok_ns - reset_ns) bias_ok = 1'b1;
  end

  always @(trk1 or trk2 or swap or strobe or code[0])
    $display("%0.4f %b %b %b %b %b", $realtime, trk1, trk2, swap, strobe, code[0]);

  // one period past the first strobe's falling edge
  initial begin
    @(posedge strobe);
    @(negedge strobe);
    #(period) $finish;
  end

  initial begin
    #5000 $display("error: no strobe within 5 us");
    $finish;
  end

endmodule
