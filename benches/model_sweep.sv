`timescale 1ps / 1fs

module model_sweep;

  localparam real RefclkPs = 20000.0;
  localparam real SlotPs = 500000.0;
  localparam real PulsePs = 1000.0;

  logic start = 0, stop = 0, refclk = 0, rst_n = 0;
  logic [5:0] trim;
  logic [2:0] trim_fast;
  wire [16:0] code;
  wire valid, overflow;

  real from_ps, to_ps, step_ps;
  int trim_code;
  int coarse_code;

  cuyver_model dut (
      .start    (start),
      .stop     (stop),
      .refclk   (refclk),
      .rst_n    (rst_n),
      .test_mode(1'b0),
      .ring_sel (1'b0),
      .trim     (trim),
      .trim_fast(trim_fast),
      .code     (code),
      .valid    (valid),
      .overflow (overflow)
  );

  always #(RefclkPs / 2.0) refclk = !refclk;

  task automatic convert(input real interval_ps, input real slot_start_ps);
    int cycles;
    if (slot_start_ps > $realtime) #(slot_start_ps - $realtime);
    fork
      begin
        start = 1;
        #(PulsePs) start = 0;
      end
      begin
        #(interval_ps) stop = 1;
        #(PulsePs) stop = 0;
      end
    join_none
    for (cycles = 0; cycles < 20 && valid !== 1'b1; cycles++) @(negedge refclk);
    if (valid === 1'b1)
      $display("conversion interval_ps=%0.3f code=%0d overflow=%0d", interval_ps, code, overflow);
    else $display("conversion interval_ps=%0.3f valid=0", interval_ps);
  endtask

  initial begin
    real interval;
    real slot;
    if (!$value$plusargs("sweep_from_ps=%f", from_ps) || !$value$plusargs("sweep_to_ps=%f", to_ps)
        || !$value$plusargs("sweep_step_ps=%f", step_ps) || !$value$plusargs("trim=%d", trim_code)
        || !$value$plusargs("trim_fast=%d", coarse_code))
      $fatal(1, "needs +sweep_from_ps, +sweep_to_ps, +sweep_step_ps, +trim and +trim_fast");
    if (step_ps <= 0.0 || to_ps < from_ps || trim_code < 0 || trim_code > 63 || coarse_code < 0
        || coarse_code > 7)
      $fatal(1, "bad sweep: %g to %g ps by %g ps at trim %0d, trim_fast %0d", from_ps, to_ps, step_ps,
             trim_code, coarse_code);
    trim = trim_code[5:0];
    trim_fast = coarse_code[2:0];

    #(3 * RefclkPs) rst_n = 1;
    slot = 10 * RefclkPs;
    for (int index = 0; from_ps + index * step_ps <= to_ps + 1e-6; index++) begin
      interval = from_ps + index * step_ps;
      convert(interval, slot);
      slot += SlotPs;
    end
    $display("sweep_done");
    $finish;
  end

endmodule
