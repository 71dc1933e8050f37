`timescale 1ps / 1fs

module cuyver_supply_model #(
    parameter Name = "slow"
) ();

  // vloc = running + (stopped - running) * exp(-elapsed / tau) after the ring starts
  real running_v;
  real step_mv;
  real tau_ps;

  initial begin
    if (!$value$plusargs({Name, "_vloc_running_v=%f"}, running_v))
      $fatal(1, "model parameter +%s_vloc_running_v is missing", Name);
    if (!$value$plusargs({Name, "_vloc_step_mv=%f"}, step_mv))
      $fatal(1, "model parameter +%s_vloc_step_mv is missing", Name);
    if (!$value$plusargs({Name, "_vloc_tau_ps=%f"}, tau_ps) || tau_ps <= 0.0)
      $fatal(1, "model parameter +%s_vloc_tau_ps is missing or not positive", Name);
  end

  function automatic real vloc(input real elapsed_ps);
    return running_v - step_mv * 1e-3 * $exp(-elapsed_ps / tau_ps);
  endfunction

  // integral of vloc - running from the start, in V ps
  function automatic real deviation(input real elapsed_ps);
    return -step_mv * 1e-3 * tau_ps * (1.0 - $exp(-elapsed_ps / tau_ps));
  endfunction

endmodule
