// Calibrations of puttank_cal against the real-number model, checked against the model's own law.
`timescale 1ns / 1fs

module puttank_cal_tb;
  localparam real TARGET = 500.0;
  localparam int SHORT_CYCLES = 80;
  localparam int LONG_CYCLES = 5120;
  localparam real CYCLE_NS = 40.0;
  localparam int TIMEOUT_CYCLES = 25000;

  // STIMULUS
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        vtune = 0.3;
  real        vdd = 1.2;
  real        k = 1.0;

  logic [3:0] band, trim;
  logic       en, clamp, level, hold, done, div;
  real        frequency_hz;

  always #20 clk_ref = ~clk_ref;  // 25 MHz

  puttank_cal dut (.clk_ref, .rst_n, .start, .div, .band, .trim, .en, .clamp, .level, .hold, .done);
  puttank_model macro (.band, .trim, .en, .clamp, .level, .vtune, .vdd, .k, .div, .frequency_hz);

  int failures = 0;
  int calibrations = 0;
  int ties_seen = 0;
  int recheck_ties_below = 0;
  int recheck_ties_above = 0;
  int undecided = 0;  // steps that the law leaves to the phase of div

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  // WINDOW RECORD
  // Edges of div are counted here while the reference-domain window is open, independently of the
  // counter under test, so the sequence can be replayed on what was really counted.
  int         edges;
  realtime    opened;
  logic [8:0] setting;  // band, trim and level as the window opened
  int         window_band[$], window_trim[$], window_level[$], window_cycles[$], window_count[$];

  always @(posedge dut.window) begin
    edges = 0;
    opened = $realtime;
    setting = {band, trim, level};
  end

  always @(posedge div) if (dut.window) edges++;

  always @(negedge dut.window) if (rst_n) begin
    window_band.push_back(band);
    window_trim.push_back(trim);
    window_level.push_back(level);
    window_cycles.push_back($rtoi(($realtime - opened) / CYCLE_NS + 0.5));
    window_count.push_back(edges);
    if (!(en && clamp && hold && !done))
      fail($sformatf("window on band %0d with en %b clamp %b hold %b done %b", band, en, clamp, hold, done));
    if ({band, trim, level} != setting)
      fail($sformatf("band, trim or level moved inside the window on band %0d", band));
  end

  // the counter under test must agree once its count has crossed back
  always @(posedge clk_ref) if (rst_n && dut.state == dut.DRAIN && dut.expired) begin
    #1;
    if (dut.captured != window_count[$])
      fail($sformatf("band %0d counted %0d, %0d div edges in the window", band, dut.captured, window_count[$]));
  end

  // LAW
  // the count of a window at the lower or upper clamp level
  function automatic real law_count(input int code, input int state, input bit lower, input int cycles,
                                    input real factor);
    real volts;
    volts = vdd * (lower ? macro.tank.tap_low : macro.tank.tap_high);
    law_count = macro.tank.frequency(4'(code), 4'(state), volts, factor) * cycles * CYCLE_NS * 1e-9 / 16;
  endfunction

  function automatic real short_count(input int code, input int state, input real factor);
    short_count = law_count(code, state, 0, SHORT_CYCLES, factor);
  endfunction

  function automatic real distance(input real count);
    distance = count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // the count that a window gives is the floor or the ceiling of the law's, by the phase of div
  function automatic real either(input real count, input bit upward);
    either = upward ? $ceil(count) : $floor(count);
  endfunction

  // TRIM RULE
  // The thresholds are the RTL's own table; the rule is checked here on the counts.
  logic [15 * 16 - 1:0] thresholds;

  function automatic int threshold(input int j);
    threshold = int'(thresholds[(14 - j) * 16 +: 16]);
  endfunction

  function automatic int stepped(input int state, input int difference);
    stepped = state - 8;
    for (int j = 0; j < 15; j++) if (difference < threshold(j)) stepped++;
    stepped = stepped < 0 ? 0 : stepped > 15 ? 15 : stepped;
  endfunction

  // the trims that a slope count on the law's counts can give
  function automatic logic [15:0] law_trims(input int code, input int state, input real factor);
    real lower, upper;
    lower = law_count(code, state, 1, LONG_CYCLES, factor);
    upper = law_count(code, state, 0, LONG_CYCLES, factor);
    law_trims = '0;
    for (int a = 0; a < 2; a++)
      for (int b = 0; b < 2; b++) law_trims[stepped(state, $rtoi(either(upper, a) - either(lower, b)))] = 1'b1;
  endfunction

  // the codes that the recheck on the law's counts can keep: the found code, then the code below and
  // the code above, each replacing the best only when strictly closer to 500
  function automatic logic [15:0] law_recheck(input int code, input int state, input real factor);
    int best;
    real best_count, count;
    law_recheck = '0;
    for (int phases = 0; phases < 8; phases++) begin
      best = code;
      best_count = either(short_count(code, state, factor), phases[0]);
      for (int side = 0; side < 2; side++) begin
        int other;
        other = side == 0 ? code - 1 : code + 1;
        if (other >= 0 && other <= 15) begin
          count = either(short_count(other, state, factor), phases[1 + side]);
          if (distance(count) < distance(best_count)) begin
            best = other;
            best_count = count;
          end
        end
      end
      law_recheck[best] = 1'b1;
    end
  endfunction

  // BAND SEARCH ON THE LAW
  // A decision is robust when every count that the window can give leads to it.
  function automatic bit above_robust(input real count);
    above_robust = count <= TARGET || count >= TARGET + 1;
  endfunction

  function automatic bit closer_robust(input real neighbour, input real own);
    bit first, other;
    first = distance($floor(neighbour)) < distance($floor(own));
    closer_robust = 1;
    for (int a = 0; a < 2; a++)
      for (int b = 0; b < 2; b++) begin
        other = distance(either(neighbour, a)) < distance(either(own, b));
        if (other != first) closer_robust = 0;
      end
  endfunction

  // the search of puttank/tuning.py on the law's counts at trim 8
  bit robust;  // of the last law_code

  function automatic int law_code(input real factor);
    int code, neighbour;
    real own;
    code = 0;
    robust = 1;
    for (int bit_value = 8; bit_value > 0; bit_value /= 2) begin
      if (!above_robust(short_count(code | bit_value, 8, factor))) robust = 0;
      if (short_count(code | bit_value, 8, factor) > TARGET) code |= bit_value;
    end
    own = short_count(code, 8, factor);
    if (!above_robust(own)) robust = 0;
    neighbour = own > TARGET ? code + 1 : code - 1;
    if (neighbour >= 0 && neighbour <= 15) begin
      if (!closer_robust(short_count(neighbour, 8, factor), own)) robust = 0;
      if (distance(short_count(neighbour, 8, factor)) < distance(own)) code = neighbour;
    end
    law_code = code;
  endfunction

  // the first trim on the law's real counts
  function automatic int law_first_trim(input real factor);
    int code;
    code = law_code(factor);
    law_first_trim = stepped(8, $rtoi(law_count(code, 8, 0, LONG_CYCLES, factor)
                                      - law_count(code, 8, 1, LONG_CYCLES, factor) + 0.5));
  endfunction

  // k at which one code's count at trim 8 is given, by bisection (the count falls as k rises)
  function automatic real k_for(input int code, input real count);
    real low, high, middle;
    low = 0.7;
    high = 1.4;
    repeat (60) begin
      middle = (low + high) / 2;
      if (short_count(code, 8, middle) > count) low = middle;
      else high = middle;
    end
    k_for = (low + high) / 2;
  endfunction

  // k at which two codes' counts at a trim add up to the given sum
  function automatic real k_for_sum(input int code, input int other, input int state, input real sum);
    real low, high, middle;
    low = 0.7;
    high = 1.4;
    repeat (60) begin
      middle = (low + high) / 2;
      if (short_count(code, state, middle) + short_count(other, state, middle) > sum) low = middle;
      else high = middle;
    end
    k_for_sum = (low + high) / 2;
  endfunction

  // the same at the trim that the first slope count gives at that k
  function automatic real k_for_recheck_sum(input int code, input real sum);
    real factor;
    factor = k_for_sum(code, code + 1, 8, sum);
    repeat (3) factor = k_for_sum(code, code + 1, law_first_trim(factor), sum);
    k_for_recheck_sum = factor;
  endfunction

  // REPLAY
  // The sequence again, on the counts of the windows seen: the search with the neighbour counted afresh,
  // the first slope count, the recheck, the second slope count. Every window must hold the code, trim,
  // clamp level and length that the sequence needs at that point, and no window may be left over.
  int cursor;
  bit tied, recheck_tied_below, recheck_tied_above;
  int replay_found, replay_first, replay_best, replay_trim;

  function automatic bit window_is(input int index, input int code, input int state, input bit lower,
                                   input int cycles);
    window_is = index < window_band.size() && window_band[index] == code && window_trim[index] == state
                && window_level[index] == lower && window_cycles[index] == cycles;
  endfunction

  function automatic bit replay();
    int code, own, neighbour, best, best_count;
    replay = 0;
    cursor = 0;
    tied = 0;
    recheck_tied_below = 0;
    recheck_tied_above = 0;

    // search at trim 8 and the upper level
    code = 0;
    for (int step = 0; step < 4; step++) begin
      if (!window_is(cursor, code | (8 >> step), 8, 0, SHORT_CYCLES)) return 0;
      if (window_count[cursor++] > TARGET) code |= 8 >> step;
    end
    own = 0;
    if (code == 0) begin
      if (!window_is(cursor, 0, 8, 0, SHORT_CYCLES)) return 0;
      own = window_count[cursor++];
    end else
      for (int step = 0; step < 4; step++) if (window_band[step] == code) own = window_count[step];
    neighbour = own > TARGET ? code + 1 : code - 1;
    if (neighbour >= 0 && neighbour <= 15) begin
      if (!window_is(cursor, neighbour, 8, 0, SHORT_CYCLES)) return 0;
      tied = distance(window_count[cursor]) == distance(own);
      if (distance(window_count[cursor]) < distance(own)) code = neighbour;
      cursor++;
    end
    replay_found = code;

    // first slope count
    if (!window_is(cursor, code, 8, 1, LONG_CYCLES) || !window_is(cursor + 1, code, 8, 0, LONG_CYCLES)) return 0;
    replay_first = stepped(8, window_count[cursor + 1] - window_count[cursor]);
    cursor += 2;

    // recheck
    if (!window_is(cursor, code, replay_first, 0, SHORT_CYCLES)) return 0;
    best = code;
    best_count = window_count[cursor++];
    for (neighbour = code - 1; neighbour <= code + 1; neighbour += 2)
      if (neighbour >= 0 && neighbour <= 15) begin
        if (!window_is(cursor, neighbour, replay_first, 0, SHORT_CYCLES)) return 0;
        if (best == code && distance(window_count[cursor]) == distance(best_count)) begin
          if (neighbour < code) recheck_tied_below = 1;
          else recheck_tied_above = 1;
        end
        if (distance(window_count[cursor]) < distance(best_count)) begin
          best = neighbour;
          best_count = window_count[cursor];
        end
        cursor++;
      end
    replay_best = best;

    // second slope count
    if (!window_is(cursor, best, replay_first, 1, LONG_CYCLES)
        || !window_is(cursor + 1, best, replay_first, 0, LONG_CYCLES)) return 0;
    replay_trim = stepped(replay_first, window_count[cursor + 1] - window_count[cursor]);
    cursor += 2;
    replay = cursor == window_band.size();
  endfunction

  // ONE CALIBRATION
  // A strict case must have a band search that the law decides, with that code; a tie case may find
  // either of two codes; a draw is held to the law wherever the law decides. The steps after the
  // search are held to the set of results that the law's counts allow.
  typedef enum {STRICT, TIE, DRAW} check_t;

  bit [15:0] seen_code, seen_trim;

  task automatic hold_to(input logic [15:0] allowed, input int value, input string step, input string label);
    if (!allowed[value]) fail($sformatf("%s: %s %0d, the law allows %b", label, step, value, allowed));
    else if ($countones(allowed) > 1) undecided++;
  endtask

  task automatic calibrate(input real factor, input string label, input check_t check, input int other);
    int expected, cycles;
    bit in_order;
    rst_n = 1'b0;
    k = factor;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);  // release goes through the reset synchroniser
    window_band.delete();
    window_trim.delete();
    window_level.delete();
    window_cycles.delete();
    window_count.delete();
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    for (cycles = 0; cycles < TIMEOUT_CYCLES && !done; cycles++) @(negedge clk_ref);
    calibrations++;

    expected = law_code(factor);
    in_order = replay();
    if (tied) ties_seen++;
    recheck_ties_below += recheck_tied_below;
    recheck_ties_above += recheck_tied_above;
    $display("%-24s k %.6f  found %2d law %2d%s  trim %2d  band %2d  trim %2d  windows %0d  cycles %0d", label,
             factor, replay_found, expected, robust ? " " : "?", replay_first, band, trim, window_band.size(), cycles);

    if (!done) fail($sformatf("%s: no done within %0d cycles", label, TIMEOUT_CYCLES));
    else if (!en || clamp || hold || level)
      fail($sformatf("%s: at done en %b clamp %b hold %b level %b", label, en, clamp, hold, level));

    // every window against the law
    foreach (window_count[i]) begin
      real count;
      count = law_count(window_band[i], window_trim[i], window_level[i], window_cycles[i], factor);
      if (window_count[i] != $floor(count) && window_count[i] != $ceil(count))
        fail($sformatf("%s: window %0d counted %0d, the law %.3f", label, i, window_count[i], count));
    end

    if (!in_order) begin
      fail($sformatf("%s: windows out of the sequence's order", label));
      return;
    end
    if (band != replay_best || trim != replay_trim)
      fail($sformatf("%s: band %0d trim %0d against %0d and %0d from the counts seen", label, band, trim,
                     replay_best, replay_trim));

    case (check)
      STRICT:
        if (!robust) fail($sformatf("%s: the case is not robust to one count, so the law cannot decide it", label));
        else if (replay_found != expected)
          fail($sformatf("%s: found %0d against %0d from the law", label, replay_found, expected));
      TIE:
        if (replay_found != expected && replay_found != other)
          fail($sformatf("%s: found %0d is neither of the tied codes %0d and %0d", label, replay_found, expected, other));
      default:
        if (robust && replay_found != expected)
          fail($sformatf("%s: found %0d against %0d from the law", label, replay_found, expected));
        else if (!robust) undecided++;
    endcase
    hold_to(law_trims(replay_found, 8, factor), replay_first, "first trim", label);
    hold_to(law_recheck(replay_found, replay_first, factor), replay_best, "kept code", label);
    hold_to(law_trims(replay_best, replay_first, factor), replay_trim, "second trim", label);

    seen_code[band] = 1'b1;
    seen_trim[trim] = 1'b1;
  endtask

  // CASES
  // Each band case places one code's count at trim 8, so the band ends and the neighbour compare are
  // reached by construction; the law then gives the code that must be found.
  int  case_code[] = '{15, 15, 0, 0, 0, 5, 10, 3, 12};
  real case_count[] = '{506.0, 499.2, 494.0, 504.5, 501.3, 503.5, 501.3, 501.5, 503.2};
  real draws[] = '{0.934, 0.955, 0.978, 0.995, 1.012, 1.029, 1.047, 1.066};

  initial begin
    real factor;
    int code, reach_low, reach_high;
    bit reached;
    #1;  // the model reads its parameters at time zero
    thresholds = dut.THRESHOLDS;
    for (int j = 1; j < 15; j++)
      if (threshold(j) >= threshold(j - 1)) fail($sformatf("threshold %0d does not fall from the one before", j));

    if ($test$plusargs("band_cases")) begin
      foreach (case_code[i]) begin
        factor = k_for(case_code[i], case_count[i]);
        calibrate(factor, $sformatf("code %0d at %.1f", case_code[i], case_count[i]), STRICT, -1);
      end
      calibrate(1.0, "nominal", TIE, law_code(1.0) == 7 ? 8 : 7);

      // BAND TIES
      // Two codes whose counts at trim 8 are equally far from 500 count 500 + d and 500 - d with d
      // near 2.5, so a window gives either count by the phase of div. The sums are stepped around 1000
      // so that the counts seen tie in some runs; the found code must win those.
      for (int pair = 0; pair < 2; pair++) begin
        code = pair == 0 ? 7 : 0;
        for (int step = -2; step <= 2; step++) begin
          factor = k_for_sum(code, code + 1, 8, 1000.0 + 0.25 * step);
          calibrate(factor, $sformatf("tie %0d-%0d sum %+.2f", code, code + 1, 0.25 * step), TIE,
                    law_code(factor) == code ? code + 1 : code);
        end
      end

      if (!seen_code[0] || !seen_code[15])
        fail($sformatf("the band ends were not both found (0: %b, 15: %b)", seen_code[0], seen_code[15]));
      if (ties_seen == 0) fail("no tie was counted in the search, so its tie rule was not exercised");
    end

    // RECHECK TIES
    // The same around two codes at the trim that the first slope count gives, so that the recheck
    // sees the tie. The found code must keep its place against the neighbour.
    if ($value$plusargs("recheck_pair=%d", code)) begin
      for (int step = -2; step <= 2; step++) begin
        factor = k_for_recheck_sum(code, 1000.0 + 0.25 * step);
        calibrate(factor, $sformatf("recheck %0d-%0d sum %+.2f", code, code + 1, 0.25 * step), DRAW, -1);
      end
      if (recheck_ties_below + recheck_ties_above == 0)
        fail("no tie was counted in the recheck, so its tie rule was not exercised");
    end

    // DRAWS
    foreach (draws[i]) calibrate(draws[i], $sformatf("draw k %.3f", draws[i]), DRAW, -1);

    if (!$value$plusargs("reach_low=%d", reach_low)) reach_low = 0;
    if (!$value$plusargs("reach_high=%d", reach_high)) reach_high = 15;
    reached = 0;
    for (int state = reach_low; state <= reach_high; state++) if (seen_trim[state]) reached = 1;
    if (!reached) fail($sformatf("no calibration ended with a trim from %0d to %0d (seen %b)", reach_low,
                                 reach_high, seen_trim));

    $display("calibrations = %0d", calibrations);
    $display("ties_counted = %0d", ties_seen);
    $display("recheck_ties_below = %0d", recheck_ties_below);
    $display("recheck_ties_above = %0d", recheck_ties_above);
    $display("undecided_steps = %0d", undecided);
    $display("trims_seen = %b", seen_trim);
    $display("calibration_failures = %0d", failures);
    $finish;
  end
endmodule
