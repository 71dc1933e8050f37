`timescale 1ps / 1fs

module cuyver_model (
    input  logic        start,
    input  logic        stop,
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        ring_sel,
    input  logic [5:0]  trim,
    input  logic [2:0]  trim_fast,
    output logic [16:0] code,
    output logic        valid,
    output logic        overflow
);

  logic clr;
  logic en_slow;
  logic en_fast;
  logic clk_slow;
  logic clk_fast;
  logic hit;
  logic fast_dtap;
  logic slow_tap;
  real  slow_tap_last_ps;
  real  slow_tap_next_ps;

  // receivers
  cuyver_receiver_model #(.Name("start")) start_receiver (
      .pin(start),
      .clr(clr),
      .en (en_slow)
  );

  cuyver_receiver_model #(.Name("stop")) stop_receiver (
      .pin(stop),
      .clr(clr),
      .en (en_fast)
  );

  // rings
  cuyver_ring_model #(.Name("slow")) slow_ring (
      .en         (en_slow),
      .code       (trim),
      .clk        (clk_slow),
      .dtap       (),
      .tap        (slow_tap),
      .tap_last_ps(slow_tap_last_ps),
      .tap_next_ps(slow_tap_next_ps)
  );

  cuyver_ring_model #(.Name("fast")) fast_ring (
      .en         (en_fast),
      .code       ({3'd0, trim_fast}),
      .clk        (clk_fast),
      .dtap       (fast_dtap),
      .tap        (),
      .tap_last_ps(),
      .tap_next_ps()
  );

  // detector, slow taps read on the fast clock
  cuyver_detector_model detector (
      .clk        (fast_dtap),
      .clr        (clr),
      .tap        (slow_tap),
      .tap_last_ps(slow_tap_last_ps),
      .tap_next_ps(slow_tap_next_ps),
      .hit        (hit)
  );

  // controller rtl
  cuyver_ctrl controller (
      .clk_fast (clk_fast),
      .clk_slow (clk_slow),
      .hit      (hit),
      .refclk   (refclk),
      .rst_n    (rst_n),
      .test_mode(test_mode),
      .ring_sel (ring_sel),
      .clr      (clr),
      .code     (code),
      .valid    (valid),
      .overflow (overflow)
  );

endmodule
