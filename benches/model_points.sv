// Model frequency and tank capacitance at the points listed in +points=FILE (code, vtune, k, trim per line).
`timescale 1ns / 1fs

module model_points;
  logic [3:0] band = 0;
  logic [3:0] trim = 8;
  real vtune = 0.6, k = 1.0, frequency_hz, capacitance_f;

  puttank_tank tank (.band, .trim, .vtune, .k, .frequency_hz, .capacitance_f);

  initial begin
    string path;
    int file, code, state;
    real volts, factor;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "model_points: no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_points: cannot open %s", path);
    #1;
    while ($fscanf(file, "%d %g %g %d", code, volts, factor, state) == 4) begin
      band = code;
      vtune = volts;
      k = factor;
      trim = state;
      #1 $display("point %0d %.6f %.6f %0d %.9e %.9e", code, volts, factor, state, frequency_hz, capacitance_f);
    end
    $fclose(file);
    $finish;
  end
endmodule
