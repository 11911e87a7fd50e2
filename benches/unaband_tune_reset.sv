// Reset test of the TUNE register: no output bit may be unknown after reset
`timescale 1ns / 1ps

module unaband_tune_reset;

  localparam int ResetCycles = 4;
  localparam int HoldCycles = 16;
  localparam logic [2:0] ResetCode = 3'd3;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic load = 1'bx;
  logic [2:0] code = 3'bxxx;
  logic [2:0] tune;

  int checked_bits = 0;
  int unknown_bits = 0;
  int wrong_bits = 0;

  unaband_tune dut (
      .clk  (clk),
      .rst_n(rst_n),
      .load (load),
      .code (code),
      .tune (tune)
  );

  // 20 MHz platform clock
  always #25 clk = ~clk;

  task automatic check_outputs(input string phase);
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checked_bits++;
      if ($isunknown(tune[bit_index])) begin
        unknown_bits++;
        $display("unknown output: tune[%0d] = %b %s at %0t ns", bit_index, tune[bit_index], phase,
                 $time);
      end else if (tune[bit_index] !== ResetCode[bit_index]) begin
        wrong_bits++;
        $display("wrong output: tune[%0d] = %b %s at %0t ns", bit_index, tune[bit_index], phase,
                 $time);
      end
    end
  endtask

  initial begin
    // unknown lines over two clock edges before reset
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b0;

    // in reset: load and code unknown or toggling, checked before each rising edge
    for (int cycle = 0; cycle < ResetCycles; cycle++) begin
      @(negedge clk);
      check_outputs("in reset");
      load = (cycle % 2 == 0) ? 1'bx : 1'b1;
      code = (cycle % 2 == 0) ? 3'bxxx : 3'(cycle);
    end

    // reset released away from the clock edge, load low, code unknown or changing
    @(negedge clk);
    check_outputs("in reset");
    load = 1'b0;
    #5 rst_n = 1'b1;
    for (int cycle = 0; cycle < HoldCycles; cycle++) begin
      @(negedge clk);
      check_outputs("after reset, load low");
      code = (cycle % 3 == 0) ? 3'bxxx : 3'(cycle + 4);
    end

    $display("checked_bits = %0d", checked_bits);
    $display("wrong_bits = %0d", wrong_bits);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

  // The test must end on its own; a stuck run stops here with a non-zero exit.
  initial begin
    #100us;
    $fatal(1, "reset test did not reach its end");
  end

endmodule
