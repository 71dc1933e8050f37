`timescale 1ps / 1fs

module cuyver_receiver_model
  import cuyver_model_pkg::required;
#(
    parameter Name = "start"
) (
    input  logic pin,
    input  logic clr,
    output logic en
);

  real delay_ps;

  initial begin
    delay_ps = required($sformatf("%s_delay_ps", Name));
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
