// TUNE register of UNABAND. The platform writes a 3-bit code into it from its own clock domain
// by holding load high over a rising clock edge. The code reaches the bias's TUNE pins straight
// from three flops on that one edge, so all bits change together and no intermediate code
// reaches the bias. Reset is asynchronous and active low, and sets code 3.
`timescale 1ns / 1ps

module unaband_tune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [2:0] code,
    output logic [2:0] tune
);

  localparam logic [2:0] ResetCode = 3'd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tune <= ResetCode;
    else if (load) tune <= code;
  end

endmodule
