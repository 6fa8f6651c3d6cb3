// Calibrations of puttank_cal against the real-number model, one for each k listed in +draws=FILE.
`timescale 1ns / 1fs

module calibration_tb;
  localparam real TARGET_HZ = 2.5e9;
  localparam real WINDOW_LOW_V = 0.35;
  localparam real WINDOW_HIGH_V = 0.85;
  localparam int TIMEOUT_CYCLES = 25000;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        vtune = 0.6;  // the loop's drive, released while clamp is high
  real        vdd = 1.2;
  real        k = 1.0;

  logic [3:0] band, trim;
  logic       en, clamp, level, hold, done, div;
  real        frequency_hz;

  always #20 clk_ref = ~clk_ref;  // 25 MHz

  puttank_cal dut (.clk_ref, .rst_n, .start, .div, .band, .trim, .en, .clamp, .level, .hold, .done);
  puttank_model macro (.band, .trim, .en, .clamp, .level, .vtune, .vdd, .k, .div, .frequency_hz);

  initial begin
    string path;
    int file, draw, cycles;
    real factor, low, high;
    realtime begun;
    if (!$value$plusargs("draws=%s", path)) $fatal(1, "calibration_tb: no +draws=FILE");
    if (!$value$plusargs("vdd=%g", vdd)) $fatal(1, "calibration_tb: no +vdd=VOLTS");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "calibration_tb: cannot open %s", path);

    draw = 0;
    while ($fscanf(file, "%g", factor) == 1) begin
      k = factor;
      rst_n = 1'b0;
      repeat (3) @(negedge clk_ref);
      rst_n = 1'b1;
      repeat (3) @(negedge clk_ref);
      start = 1'b1;
      @(negedge clk_ref) start = 1'b0;

      begun = $realtime;
      fork : wait_done  // done, or the cycle limit
        wait (done);
        #(40.0 * TIMEOUT_CYCLES);
      join_any
      disable wait_done;
      @(negedge clk_ref);
      cycles = $rtoi(($realtime - begun) / 40.0 + 0.5);
      if (!done) $fatal(1, "calibration_tb: draw %0d (k %f) not done after %0d cycles", draw, k, cycles);

      low = macro.tank.frequency(band, trim, WINDOW_LOW_V, k);
      high = macro.tank.frequency(band, trim, WINDOW_HIGH_V, k);
      $display("draw %0d %.6f %0d %0d %.6e %.6e %0d %0d", draw, k, band, trim, low, high,
               low <= TARGET_HZ && high >= TARGET_HZ, cycles);
      $display("slope %0d %0d %0d", draw, dut.lower_count, dut.captured);
      draw++;
    end
    $fclose(file);
    $finish;
  end
endmodule
