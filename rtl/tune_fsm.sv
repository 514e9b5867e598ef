`timescale 1ns/1ps

// Hill-climb search of the tank's bank code at start-up. Once rst_n is released and bias_ok
// has passed the synchroniser, code 8 is tracked onto both hold capacitors for 40 cycles, then
// each step tracks one neighbour onto the free capacitor and compares it twice, with the
// crossbar swapped for the second strobe. A neighbour that wins both becomes the held code and
// the search carries on that way; a loss or a split ends it, except that 9 is tried before 7.
// Both outcomes of the second comparison are worked out from registered state before cmp
// arrives, so cmp only selects between them and may settle late in the cycle.
module tune_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       det_en,
    output logic       trk1,
    output logic       trk2,
    output logic       swap,
    output logic       strobe,
    output logic       done
);

  localparam logic [3:0] MIDDLE = 4'd8;
  localparam logic [5:0] SETTLE_LAST = 6'd39;
  localparam logic [5:0] TRACK_LAST = 6'd2;

  typedef enum logic [2:0] {
    WAIT_BIAS,
    SETTLE,
    TRACK,
    FIRST,
    SWAP_SETTLE,
    SECOND,
    FINISHED
  } state_t;

  state_t     state, state_next;
  logic [1:0] bias_sync;
  logic [5:0] count, count_next;
  logic [3:0] held, held_next;
  logic [3:0] trial, trial_next;
  logic       held_on_two, held_on_two_next;
  logic       upward, upward_next;
  logic       opening, opening_next;
  logic       first_win, first_win_next;

  logic       bias_seen;
  logic       neighbour_first;
  logic       at_range_end;

  // everything that the clock edge after the second strobe loads
  typedef struct packed {
    state_t     state;
    logic [3:0] held;
    logic [3:0] trial;
    logic       held_on_two;
    logic       upward;
    logic       opening;
    logic [3:0] code;
    logic       det_en;
    logic       trk1;
    logic       trk2;
    logic       done;
  } outcome_t;

  outcome_t   won, lost, if_cmp_high, if_cmp_low;

  // cmp = 1 means hold 1 above hold 2 with swap low, hold 2 above hold 1 with swap high
  assign neighbour_first  = held_on_two ? cmp : !cmp;
  assign bias_seen = bias_sync[1];
  assign at_range_end = upward ? (trial == 4'd15) : (trial == 4'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bias_sync <= 2'b00;
    else bias_sync <= {bias_sync[0], bias_ok};
  end

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    held_next = held;
    trial_next = trial;
    held_on_two_next = held_on_two;
    upward_next = upward;
    opening_next = opening;
    first_win_next = first_win;

    case (state)
      WAIT_BIAS:
        if (bias_seen) begin
          state_next = SETTLE;
          count_next = '0;
        end

      SETTLE:
        if (count == SETTLE_LAST) begin
          state_next = TRACK;
          count_next = '0;
        end else begin
          count_next = count + 6'd1;
        end

      TRACK:
        if (count == TRACK_LAST) begin
          state_next = FIRST;
          count_next = '0;
        end else begin
          count_next = count + 6'd1;
        end

      FIRST: begin
        first_win_next = neighbour_first;
        state_next = SWAP_SETTLE;
      end

      SWAP_SETTLE:
        state_next = SECOND;

      // SECOND loads one of the outcomes below
      SECOND: ;

      default:
        state_next = FINISHED;
    endcase
  end

  // the second comparison's two outcomes, from registered state alone
  always_comb begin
    won.held = trial;
    won.held_on_two = !held_on_two;
    won.upward = upward;
    won.opening = 1'b0;
    won.trk1 = 1'b0;
    won.trk2 = 1'b0;
    if (at_range_end) begin
      won.state = FINISHED;
      won.trial = trial;
      won.code = trial;
      won.det_en = 1'b0;
      won.done = 1'b1;
    end else begin
      won.state = TRACK;
      won.trial = upward ? trial + 4'd1 : trial - 4'd1;
      won.code = upward ? trial + 4'd1 : trial - 4'd1;
      won.det_en = 1'b1;
      won.trk1 = !held_on_two;
      won.trk2 = held_on_two;
      won.done = 1'b0;
    end

    // 8 held its own against 9 or tied, so look below it
    lost.held = held;
    lost.held_on_two = held_on_two;
    lost.opening = 1'b0;
    if (opening) begin
      lost.state = TRACK;
      lost.trial = held - 4'd1;
      lost.upward = 1'b0;
      lost.code = held - 4'd1;
      lost.det_en = 1'b1;
      lost.trk1 = held_on_two;
      lost.trk2 = !held_on_two;
      lost.done = 1'b0;
    end else begin
      lost.state = FINISHED;
      lost.trial = trial;
      lost.upward = upward;
      lost.code = held;
      lost.det_en = 1'b0;
      lost.trk1 = 1'b0;
      lost.trk2 = 1'b0;
      lost.done = 1'b1;
    end
  end

  // cmp = 1 is a second win for the neighbour while it sits on hold 1
  assign if_cmp_high = (first_win && !held_on_two) ? won : lost;
  assign if_cmp_low = (first_win && held_on_two) ? won : lost;

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT_BIAS;
      count <= '0;
      held <= MIDDLE;
      trial <= MIDDLE + 4'd1;
      held_on_two <= 1'b0;
      upward <= 1'b1;
      opening <= 1'b1;
      first_win <= 1'b0;
      code <= MIDDLE;
      det_en <= 1'b0;
      trk1 <= 1'b0;
      trk2 <= 1'b0;
      swap <= 1'b0;
      strobe <= 1'b0;
      done <= 1'b0;
    end else if (state == SECOND) begin
      // cmp picks an outcome here and nothing more
      {state, held, trial, held_on_two, upward, opening, code, det_en, trk1, trk2, done}
          <= cmp ? if_cmp_high : if_cmp_low;
      count <= count_next;
      first_win <= first_win_next;
      swap <= 1'b0;
      strobe <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      held <= held_next;
      trial <= trial_next;
      held_on_two <= held_on_two_next;
      upward <= upward_next;
      opening <= opening_next;
      first_win <= first_win_next;

      code <= (state_next == TRACK || state_next == FIRST || state_next == SWAP_SETTLE || state_next == SECOND)
              ? trial_next : held_next;
      det_en <= state_next != WAIT_BIAS && state_next != FINISHED;
      trk1 <= state_next == SETTLE || (state_next == TRACK && held_on_two_next);
      trk2 <= state_next == SETTLE || (state_next == TRACK && !held_on_two_next);
      swap <= state_next == SWAP_SETTLE || state_next == SECOND;
      strobe <= state_next == FIRST || state_next == SECOND;
      done <= state_next == FINISHED;
    end
  end

endmodule
