// TUNE register as d_cosim sees it: one input vector {clk, rst_n, load, code[2:0]} and one output vector
`timescale 1ns / 1ps

module unaband_tune_cosim (
    input  logic [5:0] in,
    output logic [2:0] out
);

  unaband_tune register (
      .clk  (in[5]),
      .rst_n(in[4]),
      .load (in[3]),
      .code (in[2:0]),
      .tune (out)
  );

endmodule
