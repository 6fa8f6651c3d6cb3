// Real-number model of the puttank macro: clamp, tank and divide-by-16.
`timescale 1ns / 1fs

module puttank_model (
  input  logic [3:0] band,
  input  logic       en,
  input  logic       clamp,
  input  real        vtune,
  input  real        vdd,
  input  real        k,
  output logic       div,
  output real        frequency_hz
);
  real tank_vtune;
  real capacitance_f;

  // CLAMP
  // vtune is held at vdd/2 while clamp is high; the loop's drive is released then
  assign tank_vtune = clamp ? vdd / 2 : vtune;

  puttank_tank tank (.band, .vtune(tank_vtune), .k, .frequency_hz, .capacitance_f);
  puttank_divider divider (.frequency_hz, .en, .div);
endmodule
