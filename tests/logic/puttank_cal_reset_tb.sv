// Reset of puttank_cal at points through its sequence, with the real-number model as its load.
`timescale 1ns / 1fs

module puttank_cal_reset_tb;
  localparam int TIMEOUT_CYCLES = 25000;

  // STIMULUS
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  real        vtune = 0.3;
  real        vdd = 1.2;
  real        k = 0.975;  // every count of the sequence at least a count from a decision

  logic [3:0] band, trim;
  logic       en, clamp, level, hold, done, div;
  real        frequency_hz;

  always #20 clk_ref = ~clk_ref;  // 25 MHz

  puttank_cal dut (.clk_ref, .rst_n, .start, .div, .band, .trim, .en, .clamp, .level, .hold, .done);
  puttank_model macro (.band, .trim, .en, .clamp, .level, .vtune, .vdd, .k, .div, .frequency_hz);

  int failures = 0;
  int resets = 0;
  bit armed = 0;  // set once reset has first been asserted

  // UNKNOWN OUTPUTS
  // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the reduction XOR is used.
  function automatic bit unknown();
    unknown = ^{band, trim, en, clamp, level, hold, done} === 1'bx;
  endfunction

  always @(band or trim or en or clamp or level or hold or done)
    if (armed && unknown()) begin
      failures++;
      $display("FAIL: unknown output at %.1f ns: band %b trim %b en %b clamp %b level %b hold %b done %b",
               $realtime, band, trim, en, clamp, level, hold, done);
    end

  always @(negedge clk_ref)
    if (armed && unknown()) begin
      failures++;
      $display("FAIL: unknown output sampled at %.1f ns", $realtime);
    end

  // CHECKS
  // idle is band 0, the middle trim 8 and every control low
  task automatic expect_idle(input string label);
    if ({band, trim, en, clamp, level, hold, done} !== {4'd0, 4'd8, 5'b0}) begin
      failures++;
      $display("FAIL: %s: band %b trim %b en %b clamp %b level %b hold %b done %b, not idle", label, band, trim,
               en, clamp, level, hold, done);
    end
  endtask

  // the band and trim at done, as band * 16 + trim
  task automatic run_to_done(input string label, output int setting);
    int cycles;
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    for (cycles = 0; cycles < TIMEOUT_CYCLES && !done; cycles++) @(negedge clk_ref);
    setting = {band, trim};
    if (!done) begin
      failures++;
      $display("FAIL: %s: no done was_in %0d cycles", label, TIMEOUT_CYCLES);
    end
  endtask

  // Reset is held for four cycles with start high, then released with start low; the outputs must be
  // idle throughout and until the next start.
  task automatic reset_and_check(input string label);
    resets++;
    rst_n = 1'b0;
    #1 expect_idle({label, ", as reset is asserted"});
    start = 1'b1;
    repeat (4) @(negedge clk_ref) expect_idle({label, ", during reset"});
    start = 1'b0;
    rst_n = 1'b1;
    repeat (6) @(negedge clk_ref) expect_idle({label, ", after release"});
  endtask

  // RESET POINTS IN THE SEARCH
  // Cycles after the cycle in which start is taken: settling, the first window's opening, middle and
  // closing edge, the two drain cycles and the decision, later search windows, and the neighbour
  // window. A negative point is after done.
  int points[] = '{0, 1, 25, 49, 50, 90, 129, 130, 131, 132, 133, 134, 250, 300, 400, 470, -10};

  // RESET POINTS AFTER THE SEARCH
  // A point is the given cycle of the n-th entry into a step of the slope counts or the recheck.
  localparam int LOWER_SETTLE = 0;
  localparam int LOWER_WINDOW = 1;
  localparam int UPPER_SETTLE = 2;
  localparam int UPPER_WINDOW = 3;
  localparam int UPPER_DRAIN = 4;
  localparam int TRIM_UPDATE = 5;
  localparam int RECHECK_SETTLE = 6;
  localparam int RECHECK_WINDOW = 7;
  localparam int RECHECK_DECIDE = 8;

  int step_of[] = '{LOWER_SETTLE, LOWER_WINDOW, LOWER_WINDOW, LOWER_WINDOW, UPPER_SETTLE, UPPER_WINDOW, UPPER_DRAIN,
                    TRIM_UPDATE, RECHECK_SETTLE, RECHECK_WINDOW, RECHECK_WINDOW, RECHECK_WINDOW, RECHECK_DECIDE,
                    LOWER_WINDOW, UPPER_WINDOW, TRIM_UPDATE};
  int second_of[] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1};
  int entry_of[] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 3, 1, 1, 1};
  int offset_of[] = '{10, 0, 2560, 5119, 0, 2560, 1, 0, 0, 40, 79, 0, 0, 2560, 5119, 0};
  string step_name[] = '{"lower-level settling", "lower-level window", "upper-level settling", "upper-level window",
                         "upper-level drain", "trim update", "recheck settling", "recheck window", "recheck decision"};

  function automatic bit in_step(input int step, input bit second);
    case (step)
      LOWER_SETTLE: in_step = dut.phase == dut.SLOPE_LOW && dut.state == dut.SETTLE;
      LOWER_WINDOW: in_step = dut.phase == dut.SLOPE_LOW && dut.state == dut.WINDOW;
      UPPER_SETTLE: in_step = dut.phase == dut.SLOPE_HIGH && dut.state == dut.SETTLE;
      UPPER_WINDOW: in_step = dut.phase == dut.SLOPE_HIGH && dut.state == dut.WINDOW;
      UPPER_DRAIN: in_step = dut.phase == dut.SLOPE_HIGH && dut.state == dut.DRAIN;
      TRIM_UPDATE: in_step = dut.phase == dut.SLOPE_HIGH && dut.state == dut.DECIDE;
      RECHECK_SETTLE: in_step = dut.phase == dut.RECHECK && dut.state == dut.SETTLE;
      RECHECK_WINDOW: in_step = dut.phase == dut.RECHECK && dut.state == dut.WINDOW;
      default: in_step = dut.phase == dut.RECHECK && dut.state == dut.DECIDE;
    endcase
    if (step != RECHECK_SETTLE && step != RECHECK_WINDOW && step != RECHECK_DECIDE) in_step &= dut.second == second;
  endfunction

  // returns 1 ns after the clock edge that begins the chosen cycle; a step not reached fails
  task automatic reach(input int point, input string label);
    int entries, cycles;
    bit was_in;
    entries = 0;
    was_in = 0;
    for (cycles = 0; cycles < TIMEOUT_CYCLES && entries < entry_of[point]; cycles++) begin
      @(posedge clk_ref) #1;
      if (in_step(step_of[point], second_of[point]) && !was_in) entries++;
      was_in = in_step(step_of[point], second_of[point]);
    end
    if (entries < entry_of[point]) begin
      failures++;
      $display("FAIL: %s: not reached was_in %0d cycles", label, TIMEOUT_CYCLES);
    end
    #(40 * offset_of[point]);
  endtask

  task automatic check_repeat(input int setting, input int reference, input string label);
    if (setting != reference) begin
      failures++;
      $display("FAIL: after %s the calibration found band %0d trim %0d, band %0d trim %0d before", label,
               setting / 16, setting % 16, reference / 16, reference % 16);
    end
  endtask

  initial begin
    int reference, setting;
    string label;

    // at start: reset asserted with start high, before any edge of clk_ref
    #1;
    armed = 1;
    reset_and_check("reset at start");
    run_to_done("first calibration", reference);
    $display("reference calibration: band %0d trim %0d", reference / 16, reference % 16);

    foreach (points[i]) begin
      for (int phase = 0; phase < 2; phase++) begin
        @(negedge clk_ref) start = 1'b1;
        @(posedge clk_ref);
        @(negedge clk_ref) start = 1'b0;
        if (points[i] >= 0) repeat (points[i]) @(posedge clk_ref);
        else begin
          wait (done);
          repeat (-points[i]) @(posedge clk_ref);
        end
        // right after the clock edge, or asynchronously between edges
        if (phase == 0) #1;
        else #13;
        if (points[i] < 0) label = $sformatf("reset %0d cycles after done", -points[i]);
        else label = $sformatf("reset %0d cycles after start", points[i]);
        if (phase == 0) label = {label, ", at the edge"};
        else label = {label, ", between edges"};
        reset_and_check(label);
        run_to_done("calibration after reset", setting);
        check_repeat(setting, reference, label);
      end
    end

    foreach (step_of[i]) begin
      for (int phase = 0; phase < 2; phase++) begin
        label = $sformatf("reset in cycle %0d of %s %0d", offset_of[i], step_name[step_of[i]], entry_of[i]);
        if (second_of[i]) label = {label, " of the second slope count"};
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        reach(i, label);
        if (phase == 0) label = {label, ", at the edge"};
        else begin
          #12;
          label = {label, ", between edges"};
        end
        reset_and_check(label);
        run_to_done("calibration after reset", setting);
        check_repeat(setting, reference, label);
      end
    end

    $display("resets = %0d", resets);
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
