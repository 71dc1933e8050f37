`timescale 1ns / 1ps
module passthrough (
    input  wire       a,
    output wire [2:0] y,
    input  wire [1:0] v,
    input  wire       b,
    output wire       z
);
  assign y = {b, v};
  assign z = a;
endmodule
