// Divide-by-16 output of the puttank buffer clock, for a tank frequency in Hz.
`timescale 1ns / 1fs

module puttank_divider (
  input  real  frequency_hz,
  input  logic en,
  output logic div
);
  real half_ns;

  // div is held low while en is low or unknown, and a period under way when en falls is dropped.
  // The falling edge is scheduled with the rising one, so each period wakes this process once.
  initial div = 1'b0;

  always begin
    if (en !== 1'b1 || frequency_hz <= 0) begin
      div = 1'b0;
      @(en or frequency_hz);
    end else begin
      half_ns = 8.0e9 / frequency_hz;
      #(2 * half_ns);
      if (en === 1'b1) begin
        div = 1'b1;
        div <= #(half_ns) 1'b0;
      end
    end
  end
endmodule
