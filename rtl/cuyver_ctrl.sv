module cuyver_ctrl (
    input  logic        clk_fast,
    input  logic        clk_slow,
    input  logic        hit,
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        ring_sel,
    output logic        clr,
    output logic [16:0] code,
    output logic        valid,
    output logic        overflow
);

  // fast edge 1 is the first counted and done closes the gate after edge n + 2,
  // so a stop reading at fast edge n gives code n - 1
  localparam int Latency = 3;
  localparam int CodeMax = 63;
  localparam int TimeoutCycles = 16;
  localparam int SwitchCycles = 2;

  logic [1:0]  reset_sync;
  logic [1:0]  mode_sync;
  logic [1:0]  select_sync;
  logic        test;
  logic        select;
  logic        switching;
  logic        load;
  logic        hold;
  logic [3:0]  timer;
  logic        window;
  logic        reading;
  logic        closed_meta;
  logic        closed;
  logic [1:0]  run_sync;

  logic        clk_count;
  logic        clk_fast_n;
  logic        clk_slow_n;
  logic        count_clock;
  logic        gate_enable;
  logic        lags;
  logic        lags_n;
  logic        armed;
  logic        armed_n;
  logic        window_meta;
  logic        window_ring;
  logic        done;
  logic        running;
  logic        slow_running;
  logic        slow_late;
  logic [16:0] count;
  logic        carry;

  logic        in_reset;
  logic        clear;
  logic        count_clear;
  logic        limit_n;
  logic        no_stop;
  logic        done_next;
  logic        done_n;
  logic        changed;
  logic        timeout;
  logic        finish;
  logic [16:0] settled;
  logic        out_of_range;

  // reset release
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign in_reset = !reset_sync[1];

  // clear pulse covers the first half of the load cycle, clr the rest of it and half a cycle more
  assign clear = in_reset | (load & !hold);
  assign clr   = (done & !test) | load | hold | switching;

  // a pending mode change holds clr from the reset release until switching takes over
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) hold <= 1'b1;
    else        hold <= load | in_reset | (changed & !switching);

  // ring clock select
  // select only changes while clr holds both rings
  // a mux of nand gates, whose edges match: a mux2 fell 0.25 ns later than it rose at the slow
  // corner, which took the ring registers' low phase below their minimum width
  sky130_fd_sc_hd__nand2_1 clock_fast_gate (
      .A(clk_fast),
      .B(!select),
      .Y(clk_fast_n)
  );

  sky130_fd_sc_hd__nand2_1 clock_slow_gate (
      .A(clk_slow),
      .B(select),
      .Y(clk_slow_n)
  );

  sky130_fd_sc_hd__nand2_2 clock_select (
      .A(clk_fast_n),
      .B(clk_slow_n),
      .Y(clk_count)
  );

  // ring domain
  // each next state is one or two gates deep, for a 1.6 ns ring period at the slow corner, so
  // test mode does not enter it: done may rise in test mode, where clr and the gate ignore it.
  // lags, armed and done are kit flops with both outputs, and their next states nands of them:
  // an or2 on armed was 0.5 ns at the slow corner, and synthesis merged done's terms into an
  // a221o of 0.6 ns.
  sky130_fd_sc_hd__dfrbp_1 lags_flop (
      .CLK    (clk_count),
      .D      (!hit),
      .RESET_B(!clear),
      .Q      (lags),
      .Q_N    (lags_n)
  );

  sky130_fd_sc_hd__dfrbp_1 armed_flop (
      .CLK    (clk_count),
      .D      (!(armed_n & lags_n)),
      .RESET_B(!clear),
      .Q      (armed),
      .Q_N    (armed_n)
  );

  // done = done | (armed & !lags) | limit, as nands of the flops' inverted outputs
  sky130_fd_sc_hd__dfrbp_1 done_flop (
      .CLK    (clk_count),
      .D      (done_next),
      .RESET_B(!clear),
      .Q      (done),
      .Q_N    (done_n)
  );

  sky130_fd_sc_hd__nand2_1 stop_read (
      .A(armed),
      .B(lags_n),
      .Y(no_stop)
  );

  sky130_fd_sc_hd__nand3_1 done_gate (
      .A(done_n),
      .B(no_stop),
      .C(limit_n),
      .Y(done_next)
  );

  // test-mode window, two-flop synchroniser
  always_ff @(posedge clk_count or posedge clear)
    if (clear) begin
      window_meta <= 1'b0;
      window_ring <= 1'b0;
    end else begin
      window_meta <= window;
      window_ring <= window_meta;
    end

  assign gate_enable = test ? window_ring : !done;

  // running is a kit flop, so that simulations of the RTL carry its clock-to-output delay.
  // slow_late samples it on clk_slow. The clock edges alone put the alias boundary about 24 ps
  // above Tslow at typical, inside the aliasing band, and the delay moves it below that band.
  sky130_fd_sc_hd__dfrtp_1 running_flop (
      .CLK    (clk_count),
      .D      (1'b1),
      .RESET_B(!clear),
      .Q      (running)
  );

  sky130_fd_sc_hd__dlclkp_1 count_gate (
      .CLK (clk_count),
      .GATE(gate_enable),
      .GCLK(count_clock)
  );

  // ripple counter
  // in test mode the counter is also cleared for one ring cycle as the window opens
  assign count_clear = clear | (test & window_meta & !window_ring);

  always_ff @(posedge count_clock or posedge count_clear)
    if (count_clear) count[0] <= 1'b0;
    else             count[0] <= !count[0];

  for (genvar i = 1; i < 17; i++) begin : ripple
    always_ff @(negedge count[i-1] or posedge count_clear)
      if (count_clear) count[i] <= 1'b0;
      else             count[i] <= !count[i];
  end

  always_ff @(negedge count[16] or posedge count_clear)
    if (count_clear) carry <= 1'b0;
    else             carry <= 1'b1;

  // count limit
  // bit 6 with bit 2 is a count of 68, past CodeMax + Latency.
  // done samples it without a synchroniser because it only rises while the ring runs.
  assign limit_n = !(count[6] & count[2]);

  // slow ring flags
  always_ff @(posedge clk_slow or posedge clear)
    if (clear) begin
      slow_running <= 1'b0;
      slow_late    <= 1'b0;
    end else begin
      slow_running <= 1'b1;
      slow_late    <= slow_late | (slow_running & !running);
    end

  // ring status into refclk
  always_ff @(negedge refclk or posedge clear)
    if (clear) closed_meta <= 1'b0;
    else       closed_meta <= test ? !window_ring : done;

  always_ff @(posedge refclk or posedge clear)
    if (clear) begin
      closed   <= 1'b0;
      run_sync <= '0;
    end else begin
      closed   <= closed_meta;
      run_sync <= {run_sync[0], test ? running : slow_running};
    end

  // mode inputs
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      mode_sync   <= '0;
      select_sync <= '0;
    end else begin
      mode_sync   <= {mode_sync[0], test_mode};
      select_sync <= {select_sync[0], ring_sel};
    end

  assign changed = (mode_sync[1] != test) | ((mode_sync[1] & select_sync[1]) != select);

  // conversion result
  assign settled      = count - 17'(Latency);
  assign out_of_range = (count > 17'(CodeMax + Latency)) | (count < 17'(Latency));
  assign timeout      = run_sync[1] & (timer == 4'(TimeoutCycles - 1));
  assign finish       = closed | timeout;

  // sequencer
  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) begin
      test      <= 1'b0;
      select    <= 1'b0;
      switching <= 1'b0;
      load      <= 1'b0;
      timer     <= '0;
      window    <= 1'b0;
      reading   <= 1'b0;
      valid     <= 1'b0;
      code      <= '0;
      overflow  <= 1'b0;
    end else begin
      load  <= 1'b0;
      valid <= 1'b0;

      if (in_reset) begin
        timer <= '0;
      end else if (switching) begin
        timer <= timer + 4'd1;
        if (timer == 4'(SwitchCycles - 1)) begin
          test      <= mode_sync[1];
          select    <= mode_sync[1] & select_sync[1];
          switching <= 1'b0;
          load      <= 1'b1;
          timer     <= '0;
        end
      end else if (changed && !load) begin
        switching <= 1'b1;
        timer     <= '0;
        window    <= 1'b0;
        reading   <= 1'b0;
      end else if (test) begin
        window  <= run_sync[1] & !window;
        reading <= window;

        // count settled a few ring cycles after the window closed
        if (reading && closed_meta) begin
          valid    <= 1'b1;
          code     <= count;
          overflow <= carry;
        end
      end else if (load) begin
        timer <= '0;
      end else begin
        if (run_sync[1]) timer <= timer + 4'd1;

        if (finish) begin
          load     <= 1'b1;
          valid    <= 1'b1;
          overflow <= out_of_range | timeout | slow_late;
          code     <= (out_of_range | timeout | slow_late) ? 17'(CodeMax) : settled;
        end
      end
    end

endmodule
