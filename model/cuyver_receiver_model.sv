`timescale 1ps / 1fs

module cuyver_receiver_model #(
    parameter Name = "start"
) (
    input  logic pin,
    input  logic clr,
    output logic en
);

  real delay_ps;

  initial begin
    if (!$value$plusargs({Name, "_delay_ps=%f"}, delay_ps))
      $fatal(1, "model parameter +%s_delay_ps is missing", Name);
    en = 1'b0;
  end

  // edge-set: a pin already high when clr releases waits for its next rising edge
  always @(posedge pin)
    if (!clr)
      fork
        begin
          #(delay_ps);
          if (!clr) en = 1'b1;
        end
      join_none

  always @(posedge clr) en = 1'b0;

endmodule
