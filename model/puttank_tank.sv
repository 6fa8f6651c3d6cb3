// Frequency of the puttank tank for a band code, vtune and tank-capacitance factor.
`timescale 1ns / 1fs

module puttank_tank (
  input  logic [3:0] band,
  input  real        vtune,
  input  real        k,
  output real        frequency_hz,
  output real        capacitance_f
);
  localparam real PI = 3.14159265358979;
  localparam int MAX_POINTS = 64;

  // PARAMETERS OF ONE CORNER
  real coil_l, coil_r;
  real fixed_c;
  real unit_on[4], unit_off[4];  // one unit cell of bit i, per side
  real swing_of_code[16];        // differential peak at the tank
  real harmonic_of_code[16];     // the tank's third harmonic mixed back into the fundamental
  int  swings, vtunes;
  real swing_grid[MAX_POINTS], vtune_grid[MAX_POINTS];
  real pair_c[MAX_POINTS], buffer_c[MAX_POINTS];
  real tuning_c[2 * MAX_POINTS * MAX_POINTS];  // [section][swing][vtune]

  bit loaded;

  // READER
  // Text records "name value..." written by the model bench for one corner.
  initial begin : read
    string path;
    logic [8 * 32 - 1:0] key;  // a string variable breaks $fscanf and case in Icarus
    int file, index, section, count;
    real value, other;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "puttank_tank: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "puttank_tank: cannot open %s", path);
    while ($fscanf(file, "%s", key) == 1) begin
      count = 1;
      case (key)
        "coil_l_h": count = $fscanf(file, "%g", coil_l);
        "coil_r_ohm": count = $fscanf(file, "%g", coil_r);
        "fixed_f": count = $fscanf(file, "%g", fixed_c);
        "unit_f": begin
          count = $fscanf(file, "%d %g %g", index, value, other) - 2;
          unit_on[index] = value;
          unit_off[index] = other;
        end
        "swing_v": begin
          count = $fscanf(file, "%d %g", index, value) - 1;
          swing_of_code[index] = value;
        end
        "harmonic_f": begin
          count = $fscanf(file, "%d %g", index, value) - 1;
          harmonic_of_code[index] = value;
        end
        "swing_grid_v": begin
          count = $fscanf(file, "%d", swings);
          for (int i = 0; i < swings; i++) begin
            count += $fscanf(file, "%g", value) - 1;
            swing_grid[i] = value;
          end
        end
        "vtune_grid_v": begin
          count = $fscanf(file, "%d", vtunes);
          for (int i = 0; i < vtunes; i++) begin
            count += $fscanf(file, "%g", value) - 1;
            vtune_grid[i] = value;
          end
        end
        "pair_f": for (int i = 0; i < swings; i++) begin
          count += $fscanf(file, "%g", value) - 1;
          pair_c[i] = value;
        end
        "buffer_f": for (int i = 0; i < swings; i++) begin
          count += $fscanf(file, "%g", value) - 1;
          buffer_c[i] = value;
        end
        "tuning_f": begin
          count = $fscanf(file, "%d %d", section, index) - 1;
          for (int i = 0; i < vtunes; i++) begin
            count += $fscanf(file, "%g", value) - 1;
            tuning_c[(section * MAX_POINTS + index) * MAX_POINTS + i] = value;
          end
        end
        default: $fatal(1, "puttank_tank: unknown record %0s in %s", key, path);
      endcase
      if (count != 1) $fatal(1, "puttank_tank: record %0s unreadable in %s", key, path);
    end
    $fclose(file);
    if (coil_l <= 0 || swings < 2 || vtunes < 2) $fatal(1, "puttank_tank: incomplete parameters in %s", path);
    loaded = 1;
  end

  // INTERPOLATION
  // Points outside a grid take its end value.
  function automatic int below(input real x, input bit on_swing);
    int points = on_swing ? swings : vtunes;
    below = 0;
    for (int i = 1; i < points - 1; i++)
      if (x >= (on_swing ? swing_grid[i] : vtune_grid[i])) below = i;
  endfunction

  function automatic real fraction(input real x, input bit on_swing, input int low);
    real first, last, step;
    first = on_swing ? swing_grid[low] : vtune_grid[low];
    last = on_swing ? swing_grid[low + 1] : vtune_grid[low + 1];
    step = (x - first) / (last - first);
    fraction = step < 0 ? 0.0 : step > 1 ? 1.0 : step;
  endfunction

  // the pair's capacitance, or the buffer input's
  function automatic real on_swing(input bit of_buffer, input real swing);
    int s;
    real t, low, high;
    s = below(swing, 1);
    t = fraction(swing, 1, s);
    low = of_buffer ? buffer_c[s] : pair_c[s];
    high = of_buffer ? buffer_c[s + 1] : pair_c[s + 1];
    on_swing = low + t * (high - low);
  endfunction

  function automatic real tuning(input bit section, input real volts, input real swing);
    int s, v, base;
    real ts, tv;
    s = below(swing, 1);
    v = below(volts, 0);
    ts = fraction(swing, 1, s);
    tv = fraction(volts, 0, v);
    base = (section * MAX_POINTS + s) * MAX_POINTS + v;
    tuning = (1 - ts) * ((1 - tv) * tuning_c[base] + tv * tuning_c[base + 1])
           + ts * ((1 - tv) * tuning_c[base + MAX_POINTS] + tv * tuning_c[base + MAX_POINTS + 1]);
  endfunction

  // TANK
  // C per side: fixed, the band units on or off, the tuning branch with its b3 section, the pair and the
  // buffer input, the last three at the code's swing, and the capacitance that the tank's third harmonic
  // adds to them at that code.
  function automatic real tank_capacitance(input logic [3:0] code, input real volts);
    real swing, c;
    swing = swing_of_code[code];
    c = fixed_c + tuning(code[3], volts, swing) + on_swing(0, swing) + on_swing(1, swing) + harmonic_of_code[code];
    for (int i = 0; i < 4; i++) c += (1 << i) * (code[i] ? unit_on[i] : unit_off[i]);
    tank_capacitance = c;
  endfunction

  // omega^2 = 1/(L C) - (R/L)^2 for the coil's series R
  function automatic real frequency(input logic [3:0] code, input real volts, input real factor);
    real c, omega_squared;
    c = factor * tank_capacitance(code, volts);
    omega_squared = 1.0 / (coil_l * c) - (coil_r / coil_l) ** 2;
    frequency = omega_squared > 0 ? $sqrt(omega_squared) / (2 * PI) : 0.0;
  endfunction

  always @(band or vtune or k or loaded) if (loaded) begin
    capacitance_f = k * tank_capacitance(band, vtune);
    frequency_hz = frequency(band, vtune, k);
  end
endmodule
