// Divide-by-16 output of the puttank buffer clock, for a tank frequency in Hz.
`timescale 1ns / 1fs

module puttank_divider (
  input  real  frequency_hz,
  input  logic en,
  output logic div
);
  // div is held low while en is low or unknown, and a half period under way when en falls is dropped
  initial div = 1'b0;

  always begin
    if (en !== 1'b1 || frequency_hz <= 0) begin
      div = 1'b0;
      @(en or frequency_hz);
    end else begin
      #(8.0e9 / frequency_hz);
      if (en === 1'b1) div = ~div;
    end
  end
endmodule
