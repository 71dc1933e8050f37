// behavioural stand-in for the kit clock gate, used only in simulation
module sky130_fd_sc_hd__dlclkp_1 (
    output GCLK,
    input  GATE,
    input  CLK
);

  reg enable;

  always @(CLK or GATE)
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
