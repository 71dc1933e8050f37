`timescale 1ps / 1fs

module cuyver_detector_model
  import cuyver_model_pkg::required;
(
    input  logic clk,
    input  logic clr,
    input  logic tap,
    input  real  tap_last_ps,
    input  real  tap_next_ps,
    output logic hit
);

  real aperture_ps;
  real offset_mv;
  real slope_mv_per_ps;
  real decision_ps;

  initial begin
    aperture_ps     = required("detector_aperture_ps");
    offset_mv       = required("detector_offset_mv");
    slope_mv_per_ps = required("detector_slope_mv_per_ps");
    decision_ps     = required("detector_decision_ps");
    if (aperture_ps < 0.0 || decision_ps < aperture_ps || slope_mv_per_ps <= 0.0)
      $fatal(1, "detector: needs 0 <= aperture (%g ps) <= decision (%g ps) and a positive slope",
             aperture_ps, decision_ps);
    hit = 1'b1;
  end

  // the tap difference crosses zero at each tap edge with the measured slope
  function automatic real difference_mv(input real time_ps);
    real nearest;
    nearest = time_ps - tap_last_ps;
    if (tap_next_ps - time_ps < nearest) nearest = tap_next_ps - time_ps;
    return (tap ? 1.0 : -1.0) * slope_mv_per_ps * nearest;
  endfunction

  // reads the taps an aperture after the clock falls; "lags" (hit low) past the offset
  always @(negedge clk)
    if (!clr)
      fork
        begin : evaluate
          real difference;
          #(aperture_ps);
          difference = difference_mv($realtime);
          #(decision_ps - aperture_ps);
          if (!clr) hit = !(difference > offset_mv);
        end
      join_none

  // clr leaves the latch reading "leads"
  always @(posedge clr) hit = 1'b1;

endmodule
