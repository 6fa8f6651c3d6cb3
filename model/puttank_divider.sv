// Divide-by-16 output of the puttank buffer clock, for a tank frequency in Hz.
`timescale 1ns / 1fs

module puttank_divider (
  input  real  frequency_hz,
  input  logic en,
  output logic div
);
  // the stages hold their state while en is low, so div stays low and static
  initial div = 1'b0;

  always begin
    if (!en || frequency_hz <= 0) begin
      div = 1'b0;
      @(en or frequency_hz);
    end else begin
      #(8.0e9 / frequency_hz) div = ~div;
    end
  end
endmodule
