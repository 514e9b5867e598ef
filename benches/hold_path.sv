`timescale 1ns/1ps

// Behavioural hold path from the bank code to cmp, for simulation only. The detector level of
// the applied code is tracked onto hold 1 or hold 2, the swap crossbar puts the holds on the
// StrongARM's inputs, and every change of swap shares charge between each hold and the input
// that still carries the other hold's level, so a hold that is not tracked again carries the
// sharing of every swap since.
module hold_path (
    input  logic [3:0] code,
    input  logic       trk1,
    input  logic       trk2,
    input  logic       swap,
    input  logic       strobe,
    output logic       cmp
);

  // set by the testbench
  real level [0:15];          // detector level of each code, V
  real offset_mv = 0.0;       // input-referred offset, added to the plus input
  real share = 0.96;          // (C - Cin) / (C + Cin) of a hold against a StrongARM input
  real decision_ns = 2.0;     // strobe edge to a full level on cmp

  real hold1 = 0.0;
  real hold2 = 0.0;
  logic swap_seen = 1'b0;
  logic strobe_seen = 1'b0;

  initial begin
    foreach (level[index]) level[index] = 0.0;
    cmp = 1'b0;
  end

  // a hold at own joined by an input node at other, Cin / C = (1 - share) / (1 + share)
  function automatic real shared(input real own, input real other);
    real ratio;
    ratio = (1.0 - share) / (1.0 + share);
    return (own + ratio * other) / (1.0 + ratio);
  endfunction

  // The outputs of tune_fsm change together on a clock edge, in no fixed order. We wait 1 ps
  // so that all of them have landed, then share at a swap before tracking, because the node
  // that meets a tracked hold is overwritten by the detector anyway.
  real plus, minus, hold1_before;
  always begin
    @(code or trk1 or trk2 or swap or strobe);
    #0.001;

    // crossbar moved
    if (!$isunknown(swap) && swap !== swap_seen) begin
      hold1_before = hold1;
      hold1 = shared(hold1, hold2);
      hold2 = shared(hold2, hold1_before);
      swap_seen = swap;
    end

    // track switches
    if (!$isunknown(code)) begin
      if (trk1 === 1'b1) hold1 = level[code];
      if (trk2 === 1'b1) hold2 = level[code];
    end

    // StrongARM with its SR latch, which keeps the last decision
    if (strobe === 1'b1 && strobe_seen !== 1'b1) begin
      plus = (swap === 1'b1) ? hold2 : hold1;
      minus = (swap === 1'b1) ? hold1 : hold2;
      cmp <= #(decision_ns - 0.001) (plus - minus + offset_mv * 1.0e-3 > 0.0);
    end
    strobe_seen = strobe;
  end

endmodule
