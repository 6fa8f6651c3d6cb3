// Calibrations of puttank_cal against the real-number model, checked against the model's own law.
`timescale 1ns / 1fs

module puttank_cal_tb;
  localparam real TARGET = 500.0;
  localparam real COUNT_PER_HZ = 3.2e-6 / 16;  // window over the divide ratio
  localparam int TIMEOUT_CYCLES = 1000;

  // STIMULUS
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        vtune = 0.3;
  real        vdd = 1.2;
  real        k = 1.0;

  logic [3:0] band;
  logic       en, clamp, hold, done, div;
  real        frequency_hz;

  always #20 clk_ref = ~clk_ref;  // 25 MHz

  puttank_cal dut (.clk_ref, .rst_n, .start, .div, .band, .en, .clamp, .hold, .done);
  puttank_model macro (.band, .en, .clamp, .vtune, .vdd, .k, .div, .frequency_hz);

  int failures = 0;
  int calibrations = 0;
  int ties_seen = 0;

  // WINDOW RECORD
  // Edges of div are counted here while the reference-domain window is open, independently of the
  // counter under test, so the search can be replayed on what was really counted.
  int edges;
  int window_band[$];
  int window_count[$];

  always @(posedge dut.window) edges = 0;
  always @(posedge div) if (dut.window) edges++;

  always @(negedge dut.window) if (rst_n) begin
    window_band.push_back(band);
    window_count.push_back(edges);
    if (!(en && clamp && hold && !done)) begin
      failures++;
      $display("FAIL: window on band %0d with en %b clamp %b hold %b done %b", band, en, clamp, hold, done);
    end
  end

  // the counter under test must agree once its count has crossed back
  always @(posedge clk_ref) if (rst_n && dut.state == dut.DRAIN && dut.timer == 0) begin
    #1;
    if (dut.captured != window_count[$]) begin
      failures++;
      $display("FAIL: band %0d counted %0d, %0d div edges in the window", band, dut.captured, window_count[$]);
    end
  end

  // LAW
  function automatic real law_count(input int code, input real factor);
    law_count = macro.tank.frequency(4'(code), vdd / 2, factor) * COUNT_PER_HZ;
  endfunction

  function automatic real distance(input real count);
    distance = count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // A decision is robust when every count that the window can give (the floor or the ceiling of the
  // law's count, by the phase of div) leads to it.
  function automatic bit above_robust(input real count);
    above_robust = count <= TARGET || count >= TARGET + 1;
  endfunction

  function automatic bit closer_robust(input real neighbour, input real own);
    bit first, other;
    first = distance($floor(neighbour)) < distance($floor(own));
    closer_robust = 1;
    for (int a = 0; a < 2; a++)
      for (int b = 0; b < 2; b++) begin
        other = distance(a ? $ceil(neighbour) : $floor(neighbour)) < distance(b ? $ceil(own) : $floor(own));
        if (other != first) closer_robust = 0;
      end
  endfunction

  // the search of puttank/tuning.py on the law's counts
  bit robust;  // of the last law_code

  function automatic int law_code(input real factor);
    int code, neighbour;
    real own;
    code = 0;
    robust = 1;
    for (int bit_value = 8; bit_value > 0; bit_value /= 2) begin
      if (!above_robust(law_count(code | bit_value, factor))) robust = 0;
      if (law_count(code | bit_value, factor) > TARGET) code |= bit_value;
    end
    own = law_count(code, factor);
    if (!above_robust(own)) robust = 0;
    neighbour = own > TARGET ? code + 1 : code - 1;
    if (neighbour >= 0 && neighbour <= 15) begin
      if (!closer_robust(law_count(neighbour, factor), own)) robust = 0;
      if (distance(law_count(neighbour, factor)) < distance(own)) code = neighbour;
    end
    law_code = code;
  endfunction

  // k at which one code's law count is given, by bisection (the count falls as k rises)
  function automatic real k_for(input int code, input real count);
    real low, high, middle;
    low = 0.7;
    high = 1.4;
    repeat (60) begin
      middle = (low + high) / 2;
      if (law_count(code, middle) > count) low = middle;
      else high = middle;
    end
    k_for = (low + high) / 2;
  endfunction

  // k at which two codes' law counts add up to the given sum
  function automatic real k_for_sum(input int code, input int other, input real sum);
    real low, high, middle;
    low = 0.7;
    high = 1.4;
    repeat (60) begin
      middle = (low + high) / 2;
      if (law_count(code, middle) + law_count(other, middle) > sum) low = middle;
      else high = middle;
    end
    k_for_sum = (low + high) / 2;
  endfunction

  // REPLAY
  // The search again, on the counts of the windows seen, with the neighbour counted afresh. Also
  // checks that the windows measured the codes that the search needed, in order.
  bit in_order, tied;  // of the last replay

  function automatic int replay();
    int code, own, neighbour, index;
    code = 0;
    in_order = window_band.size() >= 4;
    tied = 0;
    for (int step = 0; step < 4 && in_order; step++) begin
      if (window_band[step] != (code | (8 >> step))) in_order = 0;
      else if (window_count[step] > TARGET) code |= 8 >> step;
    end
    if (!in_order) return -1;

    index = 4;
    own = 0;
    if (code == 0) begin
      if (window_band.size() <= index || window_band[index] != 0) begin
        in_order = 0;
        return -1;
      end
      own = window_count[index++];
    end else
      for (int step = 0; step < 4; step++) if (window_band[step] == code) own = window_count[step];

    neighbour = own > TARGET ? code + 1 : code - 1;
    if (neighbour < 0 || neighbour > 15) begin
      in_order = window_band.size() == index;
      return code;
    end
    if (window_band.size() != index + 1 || window_band[index] != neighbour) begin
      in_order = 0;
      return -1;
    end
    tied = distance(window_count[index]) == distance(own);
    replay = distance(window_count[index]) < distance(own) ? neighbour : code;
  endfunction

  // ONE CALIBRATION
  task automatic calibrate(input real factor, input string label, input bit strict, input int other);
    int expected, replayed, cycles;
    rst_n = 1'b0;
    k = factor;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);  // release goes through the reset synchroniser
    window_band.delete();
    window_count.delete();
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    for (cycles = 0; cycles < TIMEOUT_CYCLES && !done; cycles++) @(negedge clk_ref);
    calibrations++;

    expected = law_code(factor);
    replayed = replay();
    if (tied) ties_seen++;
    $display("%-22s k %.6f  band %2d  law %2d%s  replay %2d  windows %0d  cycles %0d", label, factor, band,
             expected, robust ? "" : "?", replayed, window_band.size(), cycles);

    if (!done) begin
      failures++;
      $display("FAIL: %s: no done within %0d cycles", label, TIMEOUT_CYCLES);
    end else if (!en || clamp || hold) begin
      failures++;
      $display("FAIL: %s: at done en %b clamp %b hold %b", label, en, clamp, hold);
    end
    if (!in_order) begin
      failures++;
      $display("FAIL: %s: windows out of the search's order", label);
    end else if (band != replayed) begin
      failures++;
      $display("FAIL: %s: band %0d against %0d from the counts seen", label, band, replayed);
    end
    if (strict && !robust) begin
      failures++;
      $display("FAIL: %s: the case is not robust to one count, so the law cannot decide it", label);
    end else if (strict && band != expected) begin
      failures++;
      $display("FAIL: %s: band %0d against %0d from the law", label, band, expected);
    end else if (!strict && band != expected && band != other) begin
      failures++;
      $display("FAIL: %s: band %0d is neither of the tied codes %0d and %0d", label, band, expected, other);
    end
  endtask

  // CASES
  // Each case places one code's law count, so the band ends and the neighbour compare are reached by
  // construction; the law then gives the code that must be found.
  int case_code[] = '{15, 15, 0, 0, 0, 5, 10, 3, 12};
  real case_count[] = '{506.0, 499.2, 494.0, 504.5, 501.3, 503.5, 501.3, 501.5, 503.2};
  bit seen_code[16];

  initial begin
    real factor;
    int code;
    #1 vdd = 1.2;  // after time zero, so the model's clamp level is computed

    foreach (case_code[i]) begin
      factor = k_for(case_code[i], case_count[i]);
      calibrate(factor, $sformatf("code %0d at %.1f", case_code[i], case_count[i]), 1, -1);
      seen_code[band] = 1;
    end
    calibrate(1.0, "nominal", 0, law_code(1.0) == 7 ? 8 : 7);

    // TIES
    // Two codes whose law counts are equally far from 500 count 500 + d and 500 - d with d near 2.5,
    // so a window gives either count by the phase of div. The sums are stepped around 1000 so that
    // the counts seen tie in some runs; the found code must win those.
    for (int pair = 0; pair < 2; pair++) begin
      code = pair == 0 ? 7 : 0;
      for (int step = -2; step <= 2; step++) begin
        factor = k_for_sum(code, code + 1, 1000.0 + 0.25 * step);
        calibrate(factor, $sformatf("tie %0d-%0d sum %+.2f", code, code + 1, 0.25 * step), 0,
                  law_code(factor) == code ? code + 1 : code);
      end
    end

    if (!seen_code[0] || !seen_code[15]) begin
      failures++;
      $display("FAIL: the band ends were not both found (0: %b, 15: %b)", seen_code[0], seen_code[15]);
    end
    if (ties_seen == 0) begin
      failures++;
      $display("FAIL: no tie was counted, so the tie rule was not exercised");
    end

    $display("calibrations = %0d", calibrations);
    $display("ties_counted = %0d", ties_seen);
    $display("calibration_failures = %0d", failures);
    $finish;
  end
endmodule
