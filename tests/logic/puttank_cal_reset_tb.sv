// Reset of puttank_cal at points through its sequence, with the real-number model as its load.
`timescale 1ns / 1fs

module puttank_cal_reset_tb;
  localparam int TIMEOUT_CYCLES = 1000;

  // STIMULUS
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  real        vtune = 0.3;
  real        vdd = 1.2;
  real        k = 1.037;

  logic [3:0] band;
  logic       en, clamp, hold, done, div;
  real        frequency_hz;

  always #20 clk_ref = ~clk_ref;  // 25 MHz

  puttank_cal dut (.clk_ref, .rst_n, .start, .div, .band, .en, .clamp, .hold, .done);
  puttank_model macro (.band, .en, .clamp, .vtune, .vdd, .k, .div, .frequency_hz);

  int failures = 0;
  int resets = 0;
  bit armed = 0;  // set once reset has first been asserted

  // UNKNOWN OUTPUTS
  // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the reduction XOR is used.
  function automatic bit unknown();
    unknown = ^{band, en, clamp, hold, done} === 1'bx;
  endfunction

  always @(band or en or clamp or hold or done)
    if (armed && unknown()) begin
      failures++;
      $display("FAIL: unknown output at %.1f ns: band %b en %b clamp %b hold %b done %b", $realtime,
               band, en, clamp, hold, done);
    end

  always @(negedge clk_ref)
    if (armed && unknown()) begin
      failures++;
      $display("FAIL: unknown output sampled at %.1f ns", $realtime);
    end

  // CHECKS
  task automatic expect_idle(input string label);
    if ({band, en, clamp, hold, done} !== 8'b0) begin
      failures++;
      $display("FAIL: %s: band %b en %b clamp %b hold %b done %b, not idle", label, band, en, clamp, hold, done);
    end
  endtask

  task automatic run_to_done(input string label, output int code);
    int cycles;
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    for (cycles = 0; cycles < TIMEOUT_CYCLES && !done; cycles++) @(negedge clk_ref);
    code = band;
    if (!done) begin
      failures++;
      $display("FAIL: %s: no done within %0d cycles", label, TIMEOUT_CYCLES);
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

  // RESET POINTS
  // Cycles after the cycle in which start is taken: settling, the first window's opening, middle and
  // closing edge, the two drain cycles and the decision, later search windows, and the neighbour
  // window. A negative point is after done.
  int points[] = '{0, 1, 25, 49, 50, 90, 129, 130, 131, 132, 133, 134, 250, 300, 400, 470, -10};

  initial begin
    int reference, code;
    string label;

    // at start: reset asserted with start high, before any edge of clk_ref
    #1;
    armed = 1;
    reset_and_check("reset at start");
    run_to_done("first calibration", reference);
    $display("reference calibration: band %0d", reference);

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
        run_to_done("calibration after reset", code);
        if (code != reference) begin
          failures++;
          $display("FAIL: after reset %0d the calibration found band %0d, %0d before", points[i], code, reference);
        end
      end
    end

    $display("resets = %0d", resets);
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
