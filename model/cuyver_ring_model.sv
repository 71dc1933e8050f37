`timescale 1ps / 1fs

module cuyver_ring_model
  import cuyver_model_pkg::required;
#(
    parameter Name = "slow"
) (
    input  logic       en,
    input  logic [5:0] code,
    output logic       clk,
    output logic       dtap,
    output logic       tap,
    output real        tap_last_ps,
    output real        tap_next_ps
);

  localparam real Never = 1e30;

  real period_ps;
  real period_code;
  real unit;
  real sensitivity;
  real clock_fall_ps;
  real clock_rise_ps;
  real clock_high_ps;
  real dtap_fall_ps;
  real tap_rise_ps;
  real tap_high_ps;

  real started_ps;
  int  generation = 0;

  cuyver_supply_model #(.Name(Name)) supply ();

  function automatic real own(input string field);
    return required($sformatf("%s_%s", Name, field));
  endfunction

  initial begin
    period_ps     = own("period_ps");
    period_code   = own("period_code");
    unit          = own("unit");
    sensitivity   = own("sensitivity_per_v");
    clock_fall_ps = own("clock_fall_ps");
    clock_rise_ps = own("clock_rise_ps");
    clock_high_ps = own("clock_high_ps");
    dtap_fall_ps  = own("dtap_fall_ps");
    tap_rise_ps   = own("tap_rise_ps");
    tap_high_ps   = own("tap_high_ps");
    if (!(clock_fall_ps < clock_rise_ps))
      $fatal(1, "%s ring: the clock must fall before it first rises", Name);

    clk = 1'b1;
    dtap = 1'b1;
    tap = 1'b0;
    tap_last_ps = -Never;
    tap_next_ps = Never;
  end

  // settled period, 1/T linear in the dac code
  function automatic real period();
    return period_ps / (1.0 + unit * (code - period_code));
  endfunction

  // ring time runs at dt (1 - S dvloc), so the supply's step at start moves every later edge
  function automatic real ring_time(input real elapsed_ps);
    return elapsed_ps - sensitivity * supply.deviation(elapsed_ps);
  endfunction

  function automatic real elapsed_at(input real ring_ps);
    real elapsed;
    elapsed = ring_ps;
    repeat (4) elapsed = ring_ps + sensitivity * supply.deviation(elapsed);
    return elapsed;
  endfunction

  // an edge first seen first_ps after the start, cycles periods later
  function automatic real edge_ps(input real first_ps, input int cycles);
    return started_ps + elapsed_at(ring_time(first_ps) + cycles * period());
  endfunction

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime) #(time_ps - $realtime);
  endtask

  // a stopped ring finishes its cycle and rests with clk and dtap high and the taps low
  task automatic run_clock(input int run);
    int cycle;
    wait_until(started_ps + clock_fall_ps);
    if (run != generation || !en) return;
    clk = 1'b0;
    wait_until(started_ps + clock_rise_ps);
    if (run != generation) return;
    clk = 1'b1;
    for (cycle = 1; en; cycle++) begin
      wait_until(edge_ps(clock_rise_ps, cycle - 1) + clock_high_ps);
      if (run != generation || !en) return;
      clk = 1'b0;
      wait_until(edge_ps(clock_rise_ps, cycle));
      if (run != generation) return;
      clk = 1'b1;
    end
  endtask

  task automatic run_dtap(input int run);
    int cycle;
    for (cycle = 0; en; cycle++) begin
      wait_until(edge_ps(dtap_fall_ps, cycle));
      if (run != generation || !en) return;
      dtap = 1'b0;
      wait_until(edge_ps(dtap_fall_ps, cycle) + period() / 2.0);
      if (run != generation) return;
      dtap = 1'b1;
    end
  endtask

  task automatic run_tap(input int run);
    int cycle;
    for (cycle = 0; en; cycle++) begin
      tap_next_ps = edge_ps(tap_rise_ps, cycle);
      wait_until(tap_next_ps);
      if (run != generation) return;
      if (!en) begin
        tap_next_ps = Never;
        return;
      end
      tap = 1'b1;
      tap_last_ps = tap_next_ps;
      tap_next_ps = edge_ps(tap_rise_ps, cycle) + tap_high_ps;
      wait_until(tap_next_ps);
      if (run != generation) return;
      tap = 1'b0;
      tap_last_ps = tap_next_ps;
      tap_next_ps = Never;
    end
  endtask

  always @(posedge en) begin
    generation++;
    started_ps = $realtime;
    tap_last_ps = -Never;
    fork
      run_clock(generation);
      run_dtap(generation);
      run_tap(generation);
    join_none
  end

endmodule
