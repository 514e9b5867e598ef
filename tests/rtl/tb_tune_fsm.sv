`timescale 1ns/1ps

// Self-checking bench of tune_fsm around the model's detector level against code
module tb_tune_fsm;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 82.944;
  localparam real FREQUENCY = 1.9e9;
  localparam real COIL_L = 1.90e-9;
  localparam real COIL_Q = 8.0;
  localparam real V_PEAK = 0.8;

  // Counted from the bias_ok edge, done rises on the edge that ends the last step. A recal
  // edge costs one cycle more, the edge detector behind its synchroniser.
  localparam int SYNC_CYCLES = 2;
  localparam int RECAL_CYCLES = 3;
  localparam int WAIT_CYCLES = 40;
  localparam int STEP_CYCLES = 7;

  // 1.5 us at 82.944 MHz is the bound, and the plan's 82 cycles are only counted
  localparam int LIMIT_CYCLES = 124;
  localparam int BUDGET_CYCLES = 82;
  localparam int TIMEOUT_CYCLES = 400;

  // a supply dip of 3 us
  localparam int DIP_CYCLES = 249;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic override = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic recal = 1'b0;
  logic bias_ok = 1'b0;
  logic cmp;
  logic [3:0] code;
  logic det_en, trk1, trk2, swap, strobe, done, core_en;

  tune_fsm dut (.*);
  hold_path path (.code, .trk1, .trk2, .swap, .strobe, .cmp);

  // the clock stops low
  always begin
    #(PERIOD / 2.0);
    if (clock_running || clk) clk = !clk;
  end

  // a recal pulse lasts three edges
  int recal_edges = 0;
  always @(posedge clk)
    if (recal === 1'b1) begin
      recal_edges++;
      if (recal_edges >= 3) begin
        recal <= 1'b0;
        recal_edges = 0;
      end
    end

  // half-circuit tank and detector of one case
  real c0, cu, g0, gu, lscale, slope_mv_per_db, offset_mv, share;
  real gain [0:15];
  real level [0:15];
  string label;

  integer seed = 20261223;
  int failures = 0;
  int cases_startup = 0;
  int cases_recal = 0;
  int cases_override = 0;
  int cases_sleep = 0;
  int cases_recal_in_search = 0;
  int cases_dip = 0;
  int cases_override_in_search = 0;
  int late_82 = 0;
  int longest_cycles = 0;
  int longest_retrack_cycles = 0;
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

  // tank values a few percent off, with the comparator anywhere in its range
  task automatic varied_tank();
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
  endtask

  task automatic apply_levels();
    foreach (level[index]) path.level[index] = level[index];
    path.offset_mv = offset_mv;
    path.share = share;
  endtask

  // What the detector gives while the supply is low or the bias is off: a wrong peak with
  // steep sides, so a search that finished on it would end far from the best code. A hold
  // that is tracking takes the wrong level at once.
  task automatic apply_wrong_levels();
    int wrong_peak;
    wrong_peak = (best_code() + 8) % 16;
    foreach (level[index])
      path.level[index] = 0.45 - 0.015 * ((index > wrong_peak) ? index - wrong_peak : wrong_peak - index);
    if (!$isunknown(code)) begin
      if (trk1 === 1'b1) path.hold1 = path.level[code];
      if (trk2 === 1'b1) path.hold2 = path.level[code];
    end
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
  // that the code below is tried when the one above does not win. At codes 0 and 15 only the
  // inward neighbour is tried. visited marks every code the search held.
  task automatic reference(input int start, output int final_code, output int steps,
                           output bit [15:0] visited);
    real hold [0:1];
    real offset, previous;
    int held, trial, held_on, neighbour_on;
    bit upward, opening, straight, crossed, neighbour_first, neighbour_second;

    offset = offset_mv * 1.0e-3;
    hold[0] = level[start];
    hold[1] = level[start];
    held = start;
    held_on = 0;
    opening = start != 0 && start != 15;
    upward = start != 15;
    trial = (start == 15) ? 14 : start + 1;
    visited = '0;
    visited[start] = 1'b1;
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
        visited[trial] = 1'b1;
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

  function automatic string outputs_now();
    return $sformatf("code %b det_en %b trk %b%b swap %b strobe %b done %b core_en %b",
                     code, det_en, trk1, trk2, swap, strobe, done, core_en);
  endfunction

  function automatic bit search_outputs_low();
    return {det_en, trk1, trk2, swap, strobe} === 5'b0;
  endfunction

  task automatic report(input string kind, input string problem);
    if (problem != "") begin
      failures++;
      $display("FAIL %s %s lscale %.4f offset %.2f mV share %.3f slope %.0f mV/dB, best %0d:%s",
               kind, label, lscale, offset_mv, share, slope_mv_per_db, best_code(), problem);
    end
  endtask

  // Clock edges from now until done rises after having been low. restart is the code applied
  // on the last edge that started a settle (both holds tracking), -1 if none did.
  task automatic await_done(output int cycles, output int restart);
    bit seen_low, settling, was_settling;
    seen_low = 1'b0;
    was_settling = 1'b0;
    restart = -1;
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
      #0.001;
      if (done !== 1'b1) seen_low = 1'b1;
      settling = trk1 === 1'b1 && trk2 === 1'b1;
      if (settling && !was_settling) restart = $isunknown(code) ? 99 : code;
      was_settling = settling;
    end while (!(seen_low && done === 1'b1) && cycles < TIMEOUT_CYCLES);
  endtask

  // Final code against the reference from start, the cycle count when lead_cycles is given,
  // and every step from the final code toward the best within the tie window
  task automatic judge(input int start, input int cycles, input int lead_cycles, inout string problem);
    int expected_code, expected_steps, expected_cycles, best, direction, result;
    bit [15:0] visited;
    real window, rise;

    if (done !== 1'b1) begin
      problem = {problem, $sformatf(" done not high after %0d cycles;", TIMEOUT_CYCLES)};
      return;
    end
    if ($isunknown(code) || start < 0 || start > 15) begin
      problem = {problem, $sformatf(" code %b, search started from %0d;", code, start)};
      return;
    end
    result = code;
    reference(start, expected_code, expected_steps, visited);
    expected_cycles = lead_cycles + WAIT_CYCLES + STEP_CYCLES * expected_steps + 1;
    if (result != expected_code)
      problem = {problem, $sformatf(" code %0d, reference %0d from %0d;", result, expected_code, start)};
    if (lead_cycles >= 0 && cycles != expected_cycles)
      problem = {problem, $sformatf(" %0d cycles, %0d for the reference's %0d steps from %0d;",
                                    cycles, expected_cycles, expected_steps, start)};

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

    // the result stays, with the detector and the hold path idle
    repeat (3) @(posedge clk);
    #0.001;
    if (!search_outputs_low() || code !== result || done !== 1'b1)
      problem = {problem, $sformatf(" after done %s;", outputs_now())};
  endtask

  // start-up search from reset, with bias_ok in mid-cycle
  task automatic startup_case();
    int cycles, restart;
    string problem;

    cases_startup++;
    apply_levels();
    problem = "";
    rst_n = 1'b0;
    bias_ok = 1'b0;
    repeat (2) @(posedge clk);
    #0.01;
    if (core_en !== 1'b0) problem = {problem, $sformatf(" core_en %b in reset;", core_en)};
    #(PERIOD / 4.0) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 2.0) bias_ok = 1'b1;

    await_done(cycles, restart);
    if (restart != 8) problem = {problem, $sformatf(" settled at code %0d, not 8;", restart)};
    judge(8, cycles, SYNC_CYCLES, problem);
    if (cycles > LIMIT_CYCLES)
      problem = {problem, $sformatf(" %0d cycles, over %0d;", cycles, LIMIT_CYCLES)};
    if (core_en !== 1'b1) problem = {problem, $sformatf(" core_en %b after the search;", core_en)};

    if (cycles > BUDGET_CYCLES) late_82++;
    if (cycles > longest_cycles) longest_cycles = cycles;
    report("startup", problem);
  endtask

  // Override with a passing code first, then start, in mid-cycle: the bank follows code_in at
  // once with no search, and after override falls the code stays with done high
  task automatic override_to(input int start, inout string problem);
    cases_override++;
    @(posedge clk);
    #(PERIOD * 0.3);
    code_in = (start + 5) % 16;
    override = 1'b1;
    #0.01;
    if (code !== code_in || done !== 1'b1 || !search_outputs_low())
      problem = {problem, $sformatf(" override to %0d gave %s;", code_in, outputs_now())};
    repeat (2) @(posedge clk);
    #(PERIOD * 0.6);
    code_in = start;
    #0.01;
    if (code !== code_in)
      problem = {problem, $sformatf(" code_in moved to %0d gave code %b;", code_in, code)};
    repeat (3) begin
      @(posedge clk);
      #0.001;
      if (code !== code_in || done !== 1'b1 || !search_outputs_low())
        problem = {problem, $sformatf(" in override to %0d %s;", code_in, outputs_now())};
    end

    // code_in moves once override is low, and must not reach the bank
    #(PERIOD * 0.4);
    override = 1'b0;
    #(PERIOD * 0.2);
    code_in = (start + 3) % 16;
    repeat (4) begin
      @(posedge clk);
      #0.001;
      if (code !== start || done !== 1'b1 || !search_outputs_low())
        problem = {problem, $sformatf(" after override to %0d %s;", start, outputs_now())};
    end
  endtask

  task automatic recal_now();
    @(posedge clk);
    #(PERIOD * 0.5);
    recal = 1'b1;
  endtask

  // re-track from an overridden start code
  task automatic recal_case(input int start);
    int cycles, restart;
    string problem;

    cases_recal++;
    apply_levels();
    problem = "";
    override_to(start, problem);
    recal_now();
    await_done(cycles, restart);
    if (restart != start) problem = {problem, $sformatf(" settled at code %0d;", restart)};
    judge(start, cycles, RECAL_CYCLES, problem);
    if (cycles > longest_retrack_cycles) longest_retrack_cycles = cycles;
    report($sformatf("recal from %0d", start), problem);
  endtask

  // a re-track from a random code, interrupted after some of its cycles
  task automatic interrupted_retrack(output int start, output bit [15:0] visited, inout string problem);
    int expected_code, steps, last_cycle, cycle;
    varied_tank();
    apply_levels();
    path.decision_ns = 0.5 + $dist_uniform(seed, 0, 110) * 0.1;
    start = $dist_uniform(seed, 0, 15);
    reference(start, expected_code, steps, visited);
    override_to(start, problem);
    recal_now();

    // from the settle to the last decision
    last_cycle = RECAL_CYCLES + WAIT_CYCLES + STEP_CYCLES * steps - 3;
    cycle = $dist_uniform(seed, 10, last_cycle);
    repeat (cycle) @(posedge clk);
    #(PERIOD * (0.05 + 0.9 * $dist_uniform(seed, 0, 1000) * 1.0e-3));
  endtask

  // Sleep in mid-search, the clock stopped in half the cases. bias_ok falls after en, in the
  // stopped-clock cases while no edge can shift it in, and rises only after the wake.
  task automatic sleep_case(input bit stop_clock, input bit clock_first);
    int start, cycles, restart, unbiased;
    bit [15:0] visited;
    string problem;

    cases_sleep++;
    problem = "";
    interrupted_retrack(start, visited, problem);
    en = 1'b0;
    #0.01;
    if ({code, det_en, trk1, trk2, swap, strobe, done, core_en} !== 11'b0)
      problem = {problem, $sformatf(" as en fell %s;", outputs_now())};
    apply_wrong_levels();

    if (stop_clock) begin
      repeat ($dist_uniform(seed, 0, 2)) @(posedge clk);
      @(negedge clk);
      clock_running = 1'b0;
    end
    #($dist_uniform(seed, 2, 30));
    bias_ok = 1'b0;
    #(PERIOD * $dist_uniform(seed, 3, 80));
    if ({code, det_en, trk1, trk2, swap, strobe, done, core_en} !== 11'b0)
      problem = {problem, $sformatf(" in sleep %s;", outputs_now())};

    // wake, the clock back before or after en
    if (stop_clock && clock_first) begin
      clock_running = 1'b1;
      #(PERIOD * (0.3 + $dist_uniform(seed, 0, 50)));
    end
    en = 1'b1;
    #0.01;
    if (core_en !== 1'b1 || done !== 1'b0 || !search_outputs_low())
      problem = {problem, $sformatf(" as en rose %s;", outputs_now())};
    if (stop_clock && !clock_first) begin
      #(PERIOD * (0.3 + $dist_uniform(seed, 0, 50)));
      if (core_en !== 1'b1 || done !== 1'b0 || !search_outputs_low())
        problem = {problem, $sformatf(" awake before the clock %s;", outputs_now())};
      clock_running = 1'b1;
    end

    // nothing tracks until the new bias_ok
    unbiased = $dist_uniform(seed, 3, 80);
    repeat (unbiased) begin
      @(posedge clk);
      #0.001;
      if (done !== 1'b0 || !search_outputs_low())
        problem = {problem, $sformatf(" before bias_ok %s;", outputs_now())};
    end
    apply_levels();
    #(PERIOD * 0.5);
    bias_ok = 1'b1;

    await_done(cycles, restart);
    if (restart < 0 || restart > 15 || !visited[restart])
      problem = {problem, $sformatf(" woke at code %0d, which the search from %0d never held;",
                                    restart, start)};
    judge(restart, cycles, SYNC_CYCLES, problem);
    path.decision_ns = 2.0;
    report($sformatf("sleep%s", stop_clock ? (clock_first ? " clock stopped, back first" :
                                                            " clock stopped, back last") : ""),
           problem);
  endtask

  // a second recal edge in mid-search restarts from the code held then
  task automatic recal_in_search_case();
    int start, cycles, restart;
    bit [15:0] visited;
    string problem;

    cases_recal_in_search++;
    problem = "";
    interrupted_retrack(start, visited, problem);
    recal = 1'b1;
    await_done(cycles, restart);
    if (restart < 0 || restart > 15 || !visited[restart])
      problem = {problem, $sformatf(" restarted at code %0d, which the search from %0d never held;",
                                    restart, start)};
    judge(restart, cycles, RECAL_CYCLES, problem);
    path.decision_ns = 2.0;
    report("recal in search", problem);
  endtask

  // bias_ok low for 3 us in mid-search, the detector wrong all that time
  task automatic dip_case();
    int start, cycles, restart;
    bit [15:0] visited;
    string problem;

    cases_dip++;
    problem = "";
    interrupted_retrack(start, visited, problem);
    apply_wrong_levels();
    bias_ok = 1'b0;
    repeat (DIP_CYCLES) begin
      @(posedge clk);
      #0.001;
      if (done !== 1'b0) problem = {problem, $sformatf(" in the dip %s;", outputs_now())};
    end
    apply_levels();
    #(PERIOD * 0.5);
    bias_ok = 1'b1;
    await_done(cycles, restart);
    judge(restart, cycles, SYNC_CYCLES, problem);
    path.decision_ns = 2.0;
    report("dip", problem);
  endtask

  // Override in mid-search: the search stops for good, and the code stays after override falls
  task automatic override_in_search_case();
    int start, overridden;
    bit [15:0] visited;
    string problem;

    problem = "";
    interrupted_retrack(start, visited, problem);
    cases_override++;
    cases_override_in_search++;
    overridden = $dist_uniform(seed, 0, 15);
    code_in = overridden;
    override = 1'b1;
    #0.01;
    if (code !== overridden || done !== 1'b1 || !search_outputs_low())
      problem = {problem, $sformatf(" override to %0d in search gave %s;", overridden, outputs_now())};
    repeat ($dist_uniform(seed, 3, 8)) @(posedge clk);
    #(PERIOD * 0.5);
    override = 1'b0;
    repeat (12) begin
      @(posedge clk);
      #0.001;
      if (code !== overridden || done !== 1'b1 || !search_outputs_low())
        problem = {problem, $sformatf(" after override to %0d in search %s;", overridden, outputs_now())};
    end
    path.decision_ns = 2.0;
    report("override in search", problem);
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
    int sweep;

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
        startup_case();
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
      startup_case();
    end

    // tank values a few percent off, with a fixed seed
    label = "varied";
    for (int sample = 0; sample < 400; sample++) begin
      varied_tank();
      path.decision_ns = 0.5 + $dist_uniform(seed, 0, 110) * 0.1;
      startup_case();
    end
    path.decision_ns = 2.0;

    // exact ties, where the comparator's decision rests on its offset alone
    label = "tie";
    nominal_tank();
    lscale = 1.0;
    slope_mv_per_db = 25.0;
    foreach (offsets_mv[o]) foreach (shares[h]) begin
      offset_mv = offsets_mv[o];
      share = shares[h];
      levels_with_tie(8, 9); startup_case();
      levels_with_tie(9, 10); startup_case();
      levels_with_tie(7, 8); startup_case();
      flat_levels(); startup_case();
    end

    // Re-track from every code over the nominal sweep of lscale and offset, the share and
    // slope taking each of their values in turn
    label = "nominal";
    nominal_tank();
    sweep = 0;
    foreach (offsets_mv[o]) for (int step = 0; step <= 120; step++) begin
      offset_mv = offsets_mv[o];
      lscale = 0.85 + 0.0025 * step;
      for (int start = 0; start < 16; start++) begin
        share = shares[sweep % 3];
        slope_mv_per_db = slopes[(sweep / 3) % 2];
        sweep++;
        tank_levels();
        recal_case(start);
      end
    end

    // interruptions of a re-track, with varied tanks
    label = "varied";
    for (int sample = 0; sample < 400; sample++)
      sleep_case(sample % 2, (sample / 2) % 2);
    for (int sample = 0; sample < 200; sample++) recal_in_search_case();
    for (int sample = 0; sample < 200; sample++) dip_case();
    for (int sample = 0; sample < 200; sample++) override_in_search_case();

    $display("worst_loss_db = %.3f", worst_loss_db);
    $display("widest_window_db = %.3f", widest_window_db);
    $display("cases_startup = %0d", cases_startup);
    $display("cases_recal = %0d", cases_recal);
    $display("cases_override = %0d", cases_override);
    $display("cases_sleep = %0d", cases_sleep);
    $display("cases_recal_in_search = %0d", cases_recal_in_search);
    $display("cases_dip = %0d", cases_dip);
    $display("cases_override_in_search = %0d", cases_override_in_search);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases_startup + cases_recal + cases_sleep + cases_recal_in_search
                            + cases_dip + cases_override_in_search);
    $display("late_82 = %0d", late_82);
    $display("longest_cycles = %0d", longest_cycles);
    $display("longest_retrack_cycles = %0d", longest_retrack_cycles);
    $finish(0);
  end

endmodule
