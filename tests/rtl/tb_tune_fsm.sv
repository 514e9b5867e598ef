`timescale 1ns/1ps

// Self-checking bench of tune_fsm around the model's detector level against code
module tb_tune_fsm;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 82.944;
  localparam real FREQUENCY = 1.9e9;
  localparam real COIL_L = 1.90e-9;
  localparam real COIL_Q = 8.0;
  localparam real V_PEAK = 0.8;

  // done rises on the edge that ends the last step
  localparam int SYNC_CYCLES = 2;
  localparam int WAIT_CYCLES = 40;
  localparam int STEP_CYCLES = 6;

  // 1.5 us at 82.944 MHz is the bound, and the plan's 82 cycles are only counted
  localparam int LIMIT_CYCLES = 124;
  localparam int BUDGET_CYCLES = 82;
  localparam int TIMEOUT_CYCLES = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done;

  tune_fsm dut (.*);
  hold_path path (.code, .trk1, .trk2, .swap, .strobe, .cmp);

  always #(PERIOD / 2.0) clk = !clk;

  // half-circuit tank and detector of one case
  real c0, cu, g0, gu, lscale, slope_mv_per_db, offset_mv, share;
  real gain [0:15];
  real level [0:15];
  string label;

  integer seed = 20261223;
  int failures = 0;
  int cases = 0;
  int late_82 = 0;
  int longest_cycles = 0;
  real worst_loss_db = 0.0;
  real widest_window_db = 0.0;

  function automatic real gain_db(input int bank_code);
    real omega, reactance, coil_r, coil_magnitude, conductance, susceptance;
    omega = 2.0 * PI * FREQUENCY;
    reactance = omega * COIL_L * lscale;
    coil_r = reactance / COIL_Q;
    coil_magnitude = coil_r * coil_r + reactance * reactance;
    conductance = g0 + gu * bank_code + coil_r / coil_magnitude;
    susceptance = omega * (c0 + cu * bank_code) - reactance / coil_magnitude;
    return -10.0 * $log10(conductance * conductance + susceptance * susceptance);
  endfunction

  task automatic tank_levels();
    real peak_db;
    peak_db = -1.0e9;
    for (int index = 0; index < 16; index++) begin
      gain[index] = gain_db(index);
      if (gain[index] > peak_db) peak_db = gain[index];
    end
    for (int index = 0; index < 16; index++)
      level[index] = V_PEAK + slope_mv_per_db * 1.0e-3 * (gain[index] - peak_db);
  endtask

  task automatic nominal_tank();
    c0 = 2.95e-12;
    cu = 0.095e-12;
    g0 = 6.5e-3;
    gu = 0.1e-3;
  endtask

  // same charge sharing as the hold path: a hold at own joined by a node at other
  function automatic real shared(input real own, input real other);
    real ratio;
    ratio = (1.0 - share) / (1.0 + share);
    return (own + ratio * other) / (1.0 + ratio);
  endfunction

  // Reference hill climb on the same comparator: the held code keeps its hold, the neighbour is
  // tracked onto the other, one comparison with the crossbar straight (plus is hold 1) and one
  // crossed, each swap sharing charge. Two wins move the search, anything else ends it, except
  // that 7 is tried when 9 does not win.
  task automatic reference(output int final_code, output int steps);
    real hold [0:1];
    real offset, previous;
    int held, trial, held_on, neighbour_on;
    bit upward, opening, straight, crossed, neighbour_first, neighbour_second;

    offset = offset_mv * 1.0e-3;
    hold[0] = level[8];
    hold[1] = level[8];
    held = 8;
    held_on = 0;
    trial = 9;
    upward = 1'b1;
    opening = 1'b1;
    steps = 0;

    forever begin
      steps++;
      neighbour_on = 1 - held_on;
      hold[neighbour_on] = level[trial];

      straight = hold[0] - hold[1] + offset > 0.0;
      neighbour_first = (neighbour_on == 0) ? straight : !straight;

      previous = hold[0];
      hold[0] = shared(hold[0], hold[1]);
      hold[1] = shared(hold[1], previous);
      crossed = hold[1] - hold[0] + offset > 0.0;
      neighbour_second = (neighbour_on == 1) ? crossed : !crossed;

      previous = hold[0];
      hold[0] = shared(hold[0], hold[1]);
      hold[1] = shared(hold[1], previous);

      if (neighbour_first && neighbour_second) begin
        held = trial;
        held_on = neighbour_on;
        opening = 1'b0;
        if ((upward && trial == 15) || (!upward && trial == 0)) break;
        trial = upward ? trial + 1 : trial - 1;
      end else if (opening) begin
        opening = 1'b0;
        upward = 1'b0;
        trial = held - 1;
      end else begin
        break;
      end
    end
    final_code = held;
  endtask

  // Tie window. A neighbour that does not win both comparisons is at most |offset| / share above
  // the held code's level as it stands on its hold, and a winner is never below it. Each step's
  // two swaps move a held level toward the other hold by q = (1 - share^2) / 2 of their
  // difference, so a held level is off its code's by at most q * dmax / (1 - q), where dmax is
  // the largest difference between adjacent codes. Every step from the final code toward the
  // best code therefore rises by at most
  //   window = |offset| / share + q * dmax / (1 - q)
  // where the tank is concave in dB between them, which holds within its 3 dB bandwidth and so
  // wherever a step can be that small.
  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real tie_window();
    real dmax, q;
    dmax = 0.0;
    for (int index = 0; index < 15; index++)
      if (magnitude(level[index + 1] - level[index]) > dmax) dmax = magnitude(level[index + 1] - level[index]);
    q = (1.0 - share * share) / 2.0;
    return magnitude(offset_mv) * 1.0e-3 / share + q * dmax / (1.0 - q);
  endfunction

  function automatic int best_code();
    int best;
    best = 0;
    for (int index = 1; index < 16; index++)
      if (level[index] > level[best]) best = index;
    return best;
  endfunction

  task automatic run_case();
    int expected_code, expected_steps, expected_cycles, cycles, best, direction, result;
    real window, rise;
    string problem;

    cases++;
    foreach (level[index]) path.level[index] = level[index];
    path.offset_mv = offset_mv;
    path.share = share;
    reference(expected_code, expected_steps);
    expected_cycles = SYNC_CYCLES + WAIT_CYCLES + STEP_CYCLES * expected_steps + 1;

    // reset, then bias_ok in mid-cycle
    rst_n = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 2.0) bias_ok = 1'b1;

    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      #0.001;
    end while (done !== 1'b1 && cycles < TIMEOUT_CYCLES);
    result = code;

    problem = "";
    if (done !== 1'b1) begin
      problem = $sformatf(" done not high after %0d cycles;", TIMEOUT_CYCLES);
    end else if ($isunknown(code)) begin
      problem = $sformatf(" code %b;", code);
    end else begin
      if (code !== expected_code)
        problem = {problem, $sformatf(" code %0d, reference %0d;", code, expected_code)};
      if (cycles != expected_cycles)
        problem = {problem, $sformatf(" %0d cycles, %0d for the reference's %0d steps;",
                                      cycles, expected_cycles, expected_steps)};
      if (cycles > LIMIT_CYCLES)
        problem = {problem, $sformatf(" %0d cycles, over %0d;", cycles, LIMIT_CYCLES)};

      // every step from the final code toward the best rises by no more than the window
      window = tie_window();
      best = best_code();
      direction = (best > result) ? 1 : -1;
      for (int index = result; index != best; index += direction) begin
        rise = level[index + direction] - level[index];
        if (rise > window + 1.0e-12)
          problem = {problem, $sformatf(" code %0d to %0d rises %.3f mV, window %.3f mV;",
                                        index, index + direction, rise * 1.0e3, window * 1.0e3)};
      end
      if (gain[best] - gain[result] > worst_loss_db)
        worst_loss_db = gain[best] - gain[result];
      if (window * 1.0e3 / slope_mv_per_db > widest_window_db)
        widest_window_db = window * 1.0e3 / slope_mv_per_db;
    end

    // the result stays, with the detector and the hold path idle
    repeat (3) @(posedge clk);
    #0.001;
    if (done === 1'b1 && ({det_en, trk1, trk2, swap, strobe} !== 5'b0 || code !== result))
      problem = {problem, $sformatf(" after done code %b det_en %b trk %b%b swap %b strobe %b;",
                                    code, det_en, trk1, trk2, swap, strobe)};

    if (cycles > BUDGET_CYCLES) late_82++;
    if (cycles > longest_cycles) longest_cycles = cycles;
    if (problem != "") begin
      failures++;
      $display("FAIL %s lscale %.4f offset %.2f mV share %.3f slope %.0f mV/dB, best %0d:%s",
               label, lscale, offset_mv, share, slope_mv_per_db, best_code(), problem);
    end
  endtask

  // hand-made levels
  task automatic levels_with_tie(input int peak, input int twin);
    for (int index = 0; index < 16; index++)
      level[index] = V_PEAK - 0.010 * ((index > peak) ? index - peak : peak - index);
    level[twin] = level[peak];
    foreach (gain[index]) gain[index] = (level[index] - V_PEAK) * 1.0e3 / slope_mv_per_db;
  endtask

  task automatic flat_levels();
    foreach (level[index]) begin
      level[index] = V_PEAK;
      gain[index] = 0.0;
    end
  endtask

  real offsets_mv [0:8] = '{-6.0, -4.0, -2.0, -0.5, 0.0, 0.5, 2.0, 4.0, 6.0};
  real shares [0:2] = '{0.90, 0.96, 1.00};
  real slopes [0:1] = '{25.0, 60.0};
  real range_ends [0:3] = '{0.78, 0.80, 1.22, 1.25};

  initial begin
    // nominal tank over lscale, fine enough that the peak falls on codes and between them
    label = "nominal";
    nominal_tank();
    foreach (slopes[s]) foreach (shares[h]) foreach (offsets_mv[o]) begin
      slope_mv_per_db = slopes[s];
      share = shares[h];
      offset_mv = offsets_mv[o];
      for (int step = 0; step <= 120; step++) begin
        lscale = 0.85 + 0.0025 * step;
        tank_levels();
        run_case();
      end
    end

    // the peak at or beyond code 0 and code 15, the longest searches
    label = "range end";
    foreach (slopes[s]) foreach (shares[h]) foreach (offsets_mv[o]) foreach (range_ends[r]) begin
      slope_mv_per_db = slopes[s];
      share = shares[h];
      offset_mv = offsets_mv[o];
      lscale = range_ends[r];
      tank_levels();
      run_case();
    end

    // tank values a few percent off, with a fixed seed
    label = "varied";
    for (int sample = 0; sample < 400; sample++) begin
      nominal_tank();
      c0 *= 1.0 + $dist_uniform(seed, -400, 400) * 1.0e-4;
      cu *= 1.0 + $dist_uniform(seed, -400, 400) * 1.0e-4;
      g0 *= 1.0 + $dist_uniform(seed, -1000, 1000) * 1.0e-4;
      gu *= 1.0 + $dist_uniform(seed, -1000, 1000) * 1.0e-4;
      lscale = 0.85 + $dist_uniform(seed, 0, 3000) * 1.0e-4;
      offset_mv = $dist_uniform(seed, -600, 600) * 1.0e-2;
      share = 0.90 + $dist_uniform(seed, 0, 100) * 1.0e-3;
      slope_mv_per_db = $dist_uniform(seed, 25, 60);
      tank_levels();
      run_case();
    end

    // exact ties, where the comparator's decision rests on its offset alone
    label = "tie";
    nominal_tank();
    lscale = 1.0;
    slope_mv_per_db = 25.0;
    foreach (offsets_mv[o]) foreach (shares[h]) begin
      offset_mv = offsets_mv[o];
      share = shares[h];
      levels_with_tie(8, 9); run_case();
      levels_with_tie(9, 10); run_case();
      levels_with_tie(7, 8); run_case();
      flat_levels(); run_case();
    end

    $display("worst_loss_db = %.3f", worst_loss_db);
    $display("widest_window_db = %.3f", widest_window_db);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("late_82 = %0d", late_82);
    $display("longest_cycles = %0d", longest_cycles);
    $finish(0);
  end

endmodule
