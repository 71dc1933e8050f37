`timescale 1ps / 1fs

package cuyver_model_pkg;

  // the run stops on a parameter that is not given
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs($sformatf("%s=%%f", name), value))
      $fatal(1, "model parameter +%s is missing", name);
    return value;
  endfunction

endpackage
