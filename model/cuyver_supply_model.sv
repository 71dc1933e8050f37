`timescale 1ps / 1fs

module cuyver_supply_model
  import cuyver_model_pkg::required;
#(
    parameter Name = "slow"
) ();

  // vloc = running + (stopped - running) * exp(-elapsed / tau) after the ring starts
  real running_v;
  real step_mv;
  real tau_ps;

  initial begin
    running_v = required($sformatf("%s_vloc_running_v", Name));
    step_mv   = required($sformatf("%s_vloc_step_mv", Name));
    tau_ps    = required($sformatf("%s_vloc_tau_ps", Name));
    if (tau_ps <= 0.0) $fatal(1, "%s supply: vloc_tau_ps must be positive", Name);
  end

  function automatic real vloc(input real elapsed_ps);
    return running_v - step_mv * 1e-3 * $exp(-elapsed_ps / tau_ps);
  endfunction

  // integral of vloc - running from the start, in V ps
  function automatic real deviation(input real elapsed_ps);
    return -step_mv * 1e-3 * tau_ps * (1.0 - $exp(-elapsed_ps / tau_ps));
  endfunction

endmodule
