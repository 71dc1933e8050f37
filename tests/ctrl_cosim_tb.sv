`timescale 1ns / 1ps

module ctrl_cosim_tb;

  // the rings rest with their clocks high and the detector reads leads, as in the core
  logic clk_fast = 1, clk_slow = 1, hit = 1;
  logic refclk = 0, rst_n = 0;
  wire clr, valid, overflow;
  wire [16:0] code;

  int unknown = 0;
  int valids = 0;
  int edges = 0;

  cuyver_ctrl_cosim dut (clk_fast, clk_slow, hit, refclk, rst_n, 1'b0, 1'b0,
                         clr, code, valid, overflow);

  always #10 refclk = !refclk;

  always @(clr, code, valid, overflow)
    if ($time > 50 && ^{clr, code, valid, overflow} === 1'bx) unknown++;

  always @(negedge valid) if ($time > 50) begin
    valids++;
    $display("RESULT code=%0d overflow=%0d", code, overflow);
  end

  // one conversion: both rings run until clr, the fast edge overtakes at its tenth cycle
  initial begin
    #45 rst_n = 1;
    wait (!clr);
    #20;
    fork
      while (!clr) begin
        #1.06 clk_slow = 0;
        #1.06 clk_slow = 1;
      end
      while (!clr) begin
        #1.05 clk_fast = 0;
        #1.05 clk_fast = 1;
        edges++;
        #0.5 hit = edges < 2 || edges >= 10;
      end
    join
    #200;
    $display("DONE unknown=%0d valids=%0d edges=%0d", unknown, valids, edges);
    $finish;
  end

endmodule
