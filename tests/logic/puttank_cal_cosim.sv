// puttank_cal with its ports gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module puttank_cal_cosim (
  input  logic [3:0]  inputs,   // clk_ref, rst_n, start, div from the most significant bit
  output logic [12:0] outputs   // band[3:0], trim[3:0], en, clamp, level, hold, done from the most significant bit
);
  puttank_cal cal (
    .clk_ref(inputs[3]),
    .rst_n(inputs[2]),
    .start(inputs[1]),
    .div(inputs[0]),
    .band(outputs[12:9]),
    .trim(outputs[8:5]),
    .en(outputs[4]),
    .clamp(outputs[3]),
    .level(outputs[2]),
    .hold(outputs[1]),
    .done(outputs[0])
  );
endmodule
