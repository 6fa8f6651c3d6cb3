// Frequency of the puttank tank for a band code, trim state, vtune and tank-capacitance factor.
`timescale 1ns / 1fs

module puttank_tank (
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  real        vtune,
  input  real        k,
  output real        frequency_hz,
  output real        capacitance_f
);
  localparam real PI = 3.14159265358979;
  localparam int MAX_POINTS = 64;
  localparam int SWING_GRID = 0;
  localparam int VTUNE_GRID = 1;
  localparam int LEVEL_GRID = 2;

  // PARAMETERS OF ONE CORNER
  real coil_l, coil_r;
  real fixed_c;
  real unit_on[4], unit_off[4];  // one unit cell of bit i, per side
  int  swings, vtunes, levels;
  real swing_grid[MAX_POINTS], vtune_grid[MAX_POINTS], level_grid[MAX_POINTS];
  real pair_c[MAX_POINTS], buffer_c[MAX_POINTS];
  real tuning_c[MAX_POINTS * MAX_POINTS];     // [swing][vtune]
  real swing_of_code[16 * MAX_POINTS];        // [code][level], differential peak at the tank
  real harmonic_of_code[16 * MAX_POINTS];     // [code][level], the third harmonic mixed back into the fundamental
  real shift_of_trim[16];                     // vvar(trim) - vvar(8)
  real tap_low, tap_high;                     // clamp levels over vdd

  bit loaded;

  // READER
  // Text records "name value..." written by the model bench for one corner. A grid must come before
  // the records that are tabulated on it, since their length follows from it.
  initial begin : read
    string path;
    logic [8 * 32 - 1:0] key;  // a string variable breaks $fscanf and case in Icarus
    int file, index, count;
    real value, other;
    bit coil_seen, resistance_seen, fixed_seen, pair_seen, buffer_seen, tap_seen;
    bit unit_seen[4];
    bit tuning_seen[MAX_POINTS];
    bit swing_seen[16], harmonic_seen[16], shift_seen[16];

    if (!$value$plusargs("model=%s", path)) $fatal(1, "puttank_tank: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "puttank_tank: cannot open %s", path);
    while ($fscanf(file, "%s", key) == 1) begin
      count = 1;
      case (key)
        "coil_l_h": begin
          count = $fscanf(file, "%g", coil_l);
          coil_seen = 1;
        end
        "coil_r_ohm": begin
          count = $fscanf(file, "%g", coil_r);
          resistance_seen = 1;
        end
        "fixed_f": begin
          count = $fscanf(file, "%g", fixed_c);
          fixed_seen = 1;
        end
        "unit_f": begin
          count = $fscanf(file, "%d %g %g", index, value, other) - 2;
          if (index < 0 || index > 3) count = 0;
          else begin
            unit_on[index] = value;
            unit_off[index] = other;
            unit_seen[index] = 1;
          end
        end
        "swing_grid_v": begin
          count = $fscanf(file, "%d", swings);
          if (swings < 2 || swings > MAX_POINTS) count = 0;
          for (int i = 0; i < swings && count == 1; i++) count = $fscanf(file, "%g", swing_grid[i]);
        end
        "vtune_grid_v": begin
          count = $fscanf(file, "%d", vtunes);
          if (vtunes < 2 || vtunes > MAX_POINTS) count = 0;
          for (int i = 0; i < vtunes && count == 1; i++) count = $fscanf(file, "%g", vtune_grid[i]);
        end
        "level_grid_v": begin
          count = $fscanf(file, "%d", levels);
          if (levels < 1 || levels > MAX_POINTS) count = 0;
          for (int i = 0; i < levels && count == 1; i++) count = $fscanf(file, "%g", level_grid[i]);
        end
        "pair_f": begin
          if (swings == 0) $fatal(1, "puttank_tank: pair_f before swing_grid_v in %s", path);
          for (int i = 0; i < swings && count == 1; i++) count = $fscanf(file, "%g", pair_c[i]);
          pair_seen = 1;
        end
        "buffer_f": begin
          if (swings == 0) $fatal(1, "puttank_tank: buffer_f before swing_grid_v in %s", path);
          for (int i = 0; i < swings && count == 1; i++) count = $fscanf(file, "%g", buffer_c[i]);
          buffer_seen = 1;
        end
        "tuning_f": begin
          if (swings == 0 || vtunes == 0)
            $fatal(1, "puttank_tank: tuning_f before swing_grid_v or vtune_grid_v in %s", path);
          count = $fscanf(file, "%d", index);
          if (index < 0 || index >= swings) count = 0;
          for (int i = 0; i < vtunes && count == 1; i++) begin
            count = $fscanf(file, "%g", value);
            tuning_c[index * MAX_POINTS + i] = value;
          end
          if (count == 1) tuning_seen[index] = 1;
        end
        "swing_v", "harmonic_f": begin
          if (levels == 0) $fatal(1, "puttank_tank: %0s before level_grid_v in %s", key, path);
          count = $fscanf(file, "%d", index);
          if (index < 0 || index > 15) count = 0;
          for (int i = 0; i < levels && count == 1; i++) begin
            count = $fscanf(file, "%g", value);
            if (key == "swing_v") swing_of_code[index * MAX_POINTS + i] = value;
            else harmonic_of_code[index * MAX_POINTS + i] = value;
          end
          if (count == 1 && key == "swing_v") swing_seen[index] = 1;
          if (count == 1 && key == "harmonic_f") harmonic_seen[index] = 1;
        end
        "trim_shift_v": begin
          count = $fscanf(file, "%d %g", index, value) - 1;
          if (index < 0 || index > 15) count = 0;
          else begin
            shift_of_trim[index] = value;
            shift_seen[index] = 1;
          end
        end
        "tap_ratio": begin
          count = $fscanf(file, "%g %g", tap_low, tap_high) - 1;
          tap_seen = 1;
        end
        default: $fatal(1, "puttank_tank: unknown record %0s in %s", key, path);
      endcase
      if (count != 1) $fatal(1, "puttank_tank: record %0s unreadable in %s", key, path);
    end
    $fclose(file);

    // COMPLETENESS
    if (!coil_seen) $fatal(1, "puttank_tank: no coil_l_h in %s", path);
    if (!resistance_seen) $fatal(1, "puttank_tank: no coil_r_ohm in %s", path);
    if (!fixed_seen) $fatal(1, "puttank_tank: no fixed_f in %s", path);
    if (!pair_seen || !buffer_seen) $fatal(1, "puttank_tank: no pair_f or buffer_f in %s", path);
    if (levels == 0) $fatal(1, "puttank_tank: no level_grid_v in %s", path);
    if (!tap_seen) $fatal(1, "puttank_tank: no tap_ratio in %s", path);
    for (int i = 0; i < 4; i++) if (!unit_seen[i]) $fatal(1, "puttank_tank: no unit_f %0d in %s", i, path);
    for (int i = 0; i < swings; i++) if (!tuning_seen[i]) $fatal(1, "puttank_tank: no tuning_f %0d in %s", i, path);
    for (int i = 0; i < 16; i++) begin
      if (!swing_seen[i]) $fatal(1, "puttank_tank: no swing_v %0d in %s", i, path);
      if (!harmonic_seen[i]) $fatal(1, "puttank_tank: no harmonic_f %0d in %s", i, path);
      if (!shift_seen[i]) $fatal(1, "puttank_tank: no trim_shift_v %0d in %s", i, path);
    end
    if (coil_l <= 0) $fatal(1, "puttank_tank: coil_l_h %g in %s", coil_l, path);
    if (shift_of_trim[8] != 0) $fatal(1, "puttank_tank: trim_shift_v 8 is %g, not 0, in %s", shift_of_trim[8], path);
    if (!(tap_low > 0 && tap_low < tap_high && tap_high < 1))
      $fatal(1, "puttank_tank: tap_ratio %g %g in %s", tap_low, tap_high, path);
    loaded = 1;
  end

  // INTERPOLATION
  // Points outside a grid take its end value.
  function automatic real point(input int grid, input int index);
    case (grid)
      SWING_GRID: point = swing_grid[index];
      VTUNE_GRID: point = vtune_grid[index];
      default: point = level_grid[index];
    endcase
  endfunction

  function automatic int size(input int grid);
    size = grid == SWING_GRID ? swings : grid == VTUNE_GRID ? vtunes : levels;
  endfunction

  function automatic int below(input real x, input int grid);
    below = 0;
    for (int i = 1; i < size(grid) - 1; i++) if (x >= point(grid, i)) below = i;
  endfunction

  function automatic real fraction(input real x, input int grid, input int low);
    real step;
    if (size(grid) < 2) return 0.0;
    step = (x - point(grid, low)) / (point(grid, low + 1) - point(grid, low));
    fraction = step < 0 ? 0.0 : step > 1 ? 1.0 : step;
  endfunction

  // the pair's capacitance, or the buffer input's
  function automatic real on_swing(input bit of_buffer, input real swing);
    int s;
    real t, low, high;
    s = below(swing, SWING_GRID);
    t = fraction(swing, SWING_GRID, s);
    low = of_buffer ? buffer_c[s] : pair_c[s];
    high = of_buffer ? buffer_c[s + 1] : pair_c[s + 1];
    on_swing = low + t * (high - low);
  endfunction

  // the code's swing, or its harmonic term
  function automatic real on_level(input bit of_harmonic, input logic [3:0] code, input real volts);
    int v, base;
    real t, low, high;
    v = below(volts, LEVEL_GRID);
    t = fraction(volts, LEVEL_GRID, v);
    base = code * MAX_POINTS + v;
    low = of_harmonic ? harmonic_of_code[base] : swing_of_code[base];
    if (levels < 2) return low;
    high = of_harmonic ? harmonic_of_code[base + 1] : swing_of_code[base + 1];
    on_level = low + t * (high - low);
  endfunction

  function automatic real tuning(input real volts, input real swing);
    int s, v, base;
    real ts, tv;
    s = below(swing, SWING_GRID);
    v = below(volts, VTUNE_GRID);
    ts = fraction(swing, SWING_GRID, s);
    tv = fraction(volts, VTUNE_GRID, v);
    base = s * MAX_POINTS + v;
    tuning = (1 - ts) * ((1 - tv) * tuning_c[base] + tv * tuning_c[base + 1])
           + ts * ((1 - tv) * tuning_c[base + MAX_POINTS] + tv * tuning_c[base + MAX_POINTS + 1]);
  endfunction

  // TANK
  // C per side at the effective vtune: fixed, the band units on or off, the tuning branch, the pair and
  // the buffer input, the last three at the code's swing, and the capacitance that the tank's third
  // harmonic adds to them at that code.
  function automatic real tank_capacitance(input logic [3:0] code, input real volts);
    real swing, c;
    swing = on_level(0, code, volts);
    c = fixed_c + tuning(volts, swing) + on_swing(0, swing) + on_swing(1, swing) + on_level(1, code, volts);
    for (int i = 0; i < 4; i++) c += (1 << i) * (code[i] ? unit_on[i] : unit_off[i]);
    tank_capacitance = c;
  endfunction

  // A trim state raises the varactor gate bias by its shift, which moves the whole tank along vtune.
  function automatic real effective(input logic [3:0] state, input real volts);
    effective = volts - shift_of_trim[state];
  endfunction

  // omega^2 = 1/(L C) - (R/L)^2 for the coil's series R
  function automatic real frequency(input logic [3:0] code, input logic [3:0] state, input real volts,
                                    input real factor);
    real c, omega_squared;
    c = factor * tank_capacitance(code, effective(state, volts));
    omega_squared = 1.0 / (coil_l * c) - (coil_r / coil_l) ** 2;
    frequency = omega_squared > 0 ? $sqrt(omega_squared) / (2 * PI) : 0.0;
  endfunction

  always @(band or trim or vtune or k or loaded) if (loaded) begin
    capacitance_f = k * tank_capacitance(band, effective(trim, vtune));
    frequency_hz = frequency(band, trim, vtune, k);
  end
endmodule
