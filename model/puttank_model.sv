// Real-number model of the puttank macro: clamp, tank and divide-by-16.
`timescale 1ns / 1fs

module puttank_model (
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  logic       en,
  input  logic       clamp,
  input  logic       level,
  input  real        vtune,
  input  real        vdd,
  input  real        k,
  output logic       div,
  output real        frequency_hz
);
  real tank_vtune;
  real capacitance_f;

  // CLAMP
  // While clamp is high, vtune is held at the ladder's upper tap, or at its lower tap with level high.
  // The loop's drive is released then.
  assign tank_vtune = clamp ? vdd * (level ? tank.tap_low : tank.tap_high) : vtune;

  puttank_tank tank (.band, .trim, .vtune(tank_vtune), .k, .frequency_hz, .capacitance_f);
  puttank_divider divider (.frequency_hz, .en, .div);
endmodule
