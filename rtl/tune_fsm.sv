`timescale 1ns/1ps

// Hill-climb of the tank's bank code, run at start-up and again after every wake, recal or
// supply dip, always from the held code. While the core settles the held code is tracked onto
// both hold capacitors. Each step then tracks one neighbour onto the free capacitor and compares
// the two twice with the crossbar swapped, and the neighbour becomes the held code only if it
// wins both. en low turns the bank, detector and core off without the clock, and override puts
// code_in on the bank with no search.
module tune_fsm (
    input  logic       clk, rst_n, en, override,
    input  logic [3:0] code_in,
    input  logic       recal, bias_ok, cmp,
    output logic [3:0] code,
    output logic       det_en, trk1, trk2, swap, strobe, done, core_en
);

  localparam logic [3:0] MIDDLE = 4'd8;
  localparam logic [5:0] SETTLE_LAST = 6'd39;
  localparam logic [5:0] TRACK_LAST = 6'd2;
  localparam logic [5:0] BOOT_LAST = 6'd3;

  typedef enum logic [2:0] {
    WAIT_BIAS,
    SETTLE,
    TRACK,
    FIRST,
    SWAP,
    SECOND,
    DECIDE,
    IDLE
  } state_t;

  // Synchronisers
  logic [1:0] reset_sync;
  logic [1:0] en_sync;
  logic [1:0] bias_sync;
  logic [1:0] override_sync;
  logic [2:0] recal_sync;
  logic       cmp_seen;

  logic running, awake;
  logic en_seen, bias_seen, override_seen, recal_rise;

  assign running = reset_sync[1];
  assign awake = en && running;
  assign en_seen = en_sync[1];
  assign bias_seen = bias_sync[1];
  assign override_seen = override_sync[1];
  assign recal_rise = recal_sync[1] && !recal_sync[2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  // Both are held clear in sleep, so a bias_ok that was high before en fell is never taken
  // after the wake, even when the clock stopped before it could shift the low level in.
  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      en_sync <= 2'b00;
      bias_sync <= 2'b00;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      bias_sync <= {bias_sync[0], bias_ok};
    end

  // cmp lands in this flip-flop alone, one clock edge after the strobe
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      override_sync <= 2'b00;
      recal_sync <= 3'b000;
      cmp_seen <= 1'b0;
    end else begin
      override_sync <= {override_sync[0], override};
      recal_sync <= {recal_sync[1:0], recal};
      cmp_seen <= cmp;
    end

  // Search state
  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic [3:0] held, held_next;
  logic [3:0] trial, trial_next;
  logic       held_on_two, held_on_two_next;
  logic       upward, upward_next;
  logic       opening, opening_next;
  logic       first_win, first_win_next;

  logic       neighbour_first, neighbour_second, neighbour_won, at_range_end;
  logic       searching;

  // cmp = 1 means hold 1 above hold 2 with swap low, hold 2 above hold 1 with swap high
  assign neighbour_first = held_on_two ? cmp_seen : !cmp_seen;
  assign neighbour_second = held_on_two ? !cmp_seen : cmp_seen;
  assign neighbour_won = first_win && neighbour_second;
  assign at_range_end = upward ? (trial == 4'd15) : (trial == 4'd0);
  assign searching = state != WAIT_BIAS && state != IDLE;

  always_comb begin
    state_next = state;
    count_next = count;
    held_next = held;
    trial_next = trial;
    held_on_two_next = held_on_two;
    upward_next = upward;
    opening_next = opening;
    first_win_next = first_win;

    if (!en_seen) begin
      state_next = WAIT_BIAS;
    end else if (override_seen) begin
      state_next = IDLE;
    end else if (recal_rise || (searching && !bias_seen)) begin
      state_next = WAIT_BIAS;
    end else begin
      case (state)
        WAIT_BIAS:
          if (bias_seen) begin
            state_next = SETTLE;
            count_next = '0;

            // first neighbour above the held code, or inward at either end
            held_on_two_next = 1'b0;
            opening_next = held != 4'd0 && held != 4'd15;
            upward_next = held != 4'd15;
            trial_next = (held == 4'd15) ? held - 4'd1 : held + 4'd1;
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

        FIRST:
          state_next = SWAP;

        SWAP: begin
          first_win_next = neighbour_first;
          state_next = SECOND;
        end

        SECOND:
          state_next = DECIDE;

        DECIDE:
          if (neighbour_won) begin
            held_next = trial;
            held_on_two_next = !held_on_two;
            opening_next = 1'b0;
            if (at_range_end) begin
              state_next = IDLE;
            end else begin
              state_next = TRACK;
              trial_next = upward ? trial + 4'd1 : trial - 4'd1;
            end
          end else if (opening) begin
            state_next = TRACK;
            opening_next = 1'b0;
            upward_next = 1'b0;
            trial_next = held - 4'd1;
          end else begin
            state_next = IDLE;
          end

        default: ;
      endcase
    end

    // Raw override, so that the held code stops following code_in on the first edge after
    // override falls. code_in must be steady across that edge.
    if (override) held_next = code_in;
  end

  // Held code and the climb, kept through sleep
  logic [3:0] code_drive;

  always_ff @(posedge clk or negedge running)
    if (!running) begin
      held <= MIDDLE;
      trial <= MIDDLE + 4'd1;
      held_on_two <= 1'b0;
      upward <= 1'b1;
      opening <= 1'b1;
      first_win <= 1'b0;
      code_drive <= MIDDLE;
    end else begin
      held <= held_next;
      trial <= trial_next;
      held_on_two <= held_on_two_next;
      upward <= upward_next;
      opening <= opening_next;
      first_win <= first_win_next;
      code_drive <= (state_next == WAIT_BIAS || state_next == SETTLE || state_next == IDLE)
                    ? held_next : trial_next;
    end

  // State and switch drives. They are cleared by en itself, because the clock may already have
  // stopped, and must not come back with en before the first edge.
  logic det_en_drive, trk1_drive, trk2_drive, swap_drive, strobe_drive, done_drive;

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      state <= WAIT_BIAS;
      count <= '0;
      det_en_drive <= 1'b0;
      trk1_drive <= 1'b0;
      trk2_drive <= 1'b0;
      swap_drive <= 1'b0;
      strobe_drive <= 1'b0;
      done_drive <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      det_en_drive <= state_next != WAIT_BIAS && state_next != IDLE;
      trk1_drive <= state_next == SETTLE || (state_next == TRACK && held_on_two_next);
      trk2_drive <= state_next == SETTLE || (state_next == TRACK && !held_on_two_next);
      // swap is also high for the first four cycles of the settle. Nothing else raises it between
      // power-up, or a long sleep, and the first strobe, and the straight crossbar's boot
      // capacitor only charges while swap is high.
      swap_drive <= state_next == SWAP || state_next == SECOND || state_next == DECIDE
                    || (state_next == SETTLE && count_next <= BOOT_LAST);
      strobe_drive <= state_next == FIRST || state_next == SECOND;
      done_drive <= state_next == IDLE;
    end

  // en and override act on the outputs without the clock
  assign code = en ? (override ? code_in : code_drive) : 4'd0;
  assign det_en = en && !override && det_en_drive;
  assign trk1 = en && !override && trk1_drive;
  assign trk2 = en && !override && trk2_drive;
  assign swap = en && !override && swap_drive;
  assign strobe = en && !override && strobe_drive;
  assign done = en && (override || done_drive);
  assign core_en = en && running;

endmodule
