`timescale 1ps / 1fs

module ctrl_tb;

  // ring and detector model, all times in ps
  real fast_period   = 2100.0;
  real slow_period   = 2120.0;
  real first_edge    = 450.0;
  real stop_offset   = 70.0;
  real decide        = 0.45;
  real refclk_period = 20000.0;

  string test_case = "reset";

  logic start = 0, stop = 0;
  logic refclk = 0, rst_n = 1;
  logic test_mode = 0, ring_sel = 0;
  logic en_slow = 0, en_fast = 0;
  logic clk_fast = 0, clk_slow = 0;
  logic hit = 1;
  logic slow_seen;

  wire        clr, valid, overflow;
  wire [16:0] code;

  int failures = 0;
  int valids = 0;
  logic watch_unknown = 0;
  real last_valid_time = 0;
  logic [16:0] last_code;
  logic last_overflow;

  cuyver_ctrl dut (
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

  always #(refclk_period / 2.0) refclk = !refclk;

  // receivers: edge-set latches cleared by clr
  always @(posedge start or posedge clr)
    if (clr) en_slow <= 1'b0;
    else     en_slow <= 1'b1;

  always @(posedge stop or posedge clr)
    if (clr) en_fast <= 1'b0;
    else     en_fast <= 1'b1;

  // rings
  always begin
    @(posedge en_slow);
    #(first_edge);
    while (en_slow) begin
      clk_slow = 1;
      #(slow_period / 2.0);
      clk_slow = 0;
      #(slow_period / 2.0);
    end
  end

  always begin
    @(posedge en_fast);
    #(first_edge + stop_offset);
    while (en_fast) begin
      clk_fast = 1;
      #(fast_period / 2.0);
      clk_fast = 0;
      #(fast_period / 2.0);
    end
  end

  // detector: slow tap high at the fast edge reads "lags" (hit = 0)
  always @(posedge clk_fast) begin
    slow_seen = clk_slow;
    #(decide * fast_period);
    if (!clr) hit = !slow_seen;
  end

  always @(posedge clr) hit = 1'b1;

  // output monitors
  always @(posedge refclk) begin
    if (valid) begin
      valids++;
      last_valid_time = $realtime;
      last_code = code;
      last_overflow = overflow;
    end
    if (watch_unknown && (^{clr, code, valid, overflow}) === 1'bx) begin
      failures++;
      $display("FAIL unknown output at %0t: clr=%b valid=%b overflow=%b code=%b", $realtime, clr,
               valid, overflow, code);
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic reset_controller();
    rst_n = 1;
    #1000;
    rst_n = 0;
    #(3 * refclk_period);
    watch_unknown = 1;
    check(clr === 1'b1 && valid === 1'b0 && overflow === 1'b0 && code === '0,
          "outputs during reset");
    #(0.3 * refclk_period);
    rst_n = 1;
    wait_clr_low(10);
  endtask

  task automatic wait_clr_low(input int cycles);
    int n = 0;
    while (clr !== 1'b0 && n < cycles) begin
      @(posedge refclk);
      n++;
    end
    check(clr === 1'b0, $sformatf("clr still high after %0d refclk cycles", cycles));
    #(refclk_period / 4.0);
  endtask

  task automatic wait_valid(input int cycles, output bit seen);
    int earlier = valids;
    int n = 0;
    seen = 0;
    while (valids == earlier && n < cycles) begin
      @(negedge refclk);
      n++;
    end
    seen = valids != earlier;
  endtask

  function automatic int expected_code(input real interval);
    real lsb = slow_period - fast_period;
    return $rtoi($floor((interval + stop_offset) / lsb)) + 1;
  endfunction

  // one conversion, with both pins held for width after stop
  task automatic convert(input real interval, input real width, output bit seen);
    start = 1;
    #(interval);
    stop = 1;
    #(width);
    start = 0;
    stop  = 0;
    wait_valid(40, seen);
  endtask

  task automatic pulse_pin(input bit use_start, input bit use_stop);
    if (use_start) start = 1;
    if (use_stop) stop = 1;
    #1000;
    start = 0;
    stop  = 0;
  endtask

  task automatic check_conversion(input real interval, input string label);
    bit seen;
    int want;
    want = expected_code(interval);
    convert(interval, 1000.0, seen);
    check(seen, $sformatf("%s: no valid for %0.1f ps", label, interval));
    if (!seen) return;
    $display("RESULT interval_ps=%0.1f code=%0d overflow=%0d expected=%0d", interval, last_code,
             last_overflow, want);
    if (want > 63) check(last_overflow === 1'b1 && last_code == 63,
                         $sformatf("%s: %0.1f ps gave code %0d overflow %b, want overflow",
                                   label, interval, last_code, last_overflow));
    else
      check(last_overflow === 1'b0 && last_code == want,
            $sformatf("%s: %0.1f ps gave code %0d overflow %b, want %0d", label, interval,
                      last_code, last_overflow, want));
    wait_clr_low(10);
  endtask

  task automatic check_overflow(input real interval, input bit use_start, input bit use_stop,
                                input string label);
    bit seen;
    int earlier = valids;
    if (use_start && use_stop) begin
      convert(interval, 1000.0, seen);
    end else begin
      pulse_pin(use_start, use_stop);
      wait_valid(40, seen);
    end
    check(seen, $sformatf("%s: no valid", label));
    check(last_overflow === 1'b1 && last_code == 63,
          $sformatf("%s: code %0d overflow %b, want overflow", label, last_code, last_overflow));
    $display("RESULT case=%s code=%0d overflow=%0d", label, last_code, last_overflow);
    wait_clr_low(10);
    #(10 * refclk_period);
    check(valids == earlier + 1, $sformatf("%s: %0d valids, want 1", label, valids - earlier));
  endtask

  // test-mode windows of the selected ring
  task automatic check_windows(input bit select, input int windows);
    real period = select ? slow_period : fast_period;
    real want = refclk_period / period;
    bit seen;
    real previous;
    pulse_pin(1, 1);
    for (int w = 0; w < windows; w++) begin
      wait_valid(8, seen);
      check(seen, $sformatf("test ring %0d: no valid for window %0d", select, w));
      if (!seen) return;
      $display("RESULT ring=%0d window=%0d count=%0d expected=%0.2f", select, w, last_code, want);
      check(last_overflow === 1'b0, "test window overflow");
      check(last_code >= want - 1.0 && last_code <= want + 1.0,
            $sformatf("test ring %0d window %0d: count %0d, want %0.2f", select, w, last_code,
                      want));
      if (w > 0)
        check(last_valid_time - previous == 2 * refclk_period,
              $sformatf("windows %0.1f ns apart", (last_valid_time - previous) / 1000.0));
      previous = last_valid_time;
    end
  endtask

  task automatic enter_mode(input bit mode, input bit select);
    test_mode = mode;
    ring_sel  = select;
    fork
      begin
        @(posedge clr);
      end
      begin
        #(6 * refclk_period);
      end
    join_any
    disable fork;
    check(clr === 1'b1, "mode change did not assert clr");
    wait_clr_low(12);
  endtask

  initial begin
    void'($value$plusargs("case=%s", test_case));
    void'($value$plusargs("fast_ps=%f", fast_period));
    void'($value$plusargs("slow_ps=%f", slow_period));
    void'($value$plusargs("decide=%f", decide));
    void'($value$plusargs("refclk_ps=%f", refclk_period));

    reset_controller();

    if (test_case == "reset") begin
      check(code === '0 && valid === 1'b0 && overflow === 1'b0, "outputs after reset");
      #(20 * refclk_period);
      check(valids == 0, "valid without a conversion");
      check(clr === 1'b0, "clr after reset");
    end else if (test_case == "sweep") begin
      for (int k = 0; k < 56; k++) check_conversion(20.0 * k + 3.0, "sweep");
      check_conversion(1183.0, "sweep");
      check_conversion(1215.0, "sweep");
    end else if (test_case == "back_to_back") begin
      check_conversion(900.0, "back_to_back");
      check_conversion(200.0, "back_to_back");
      check_conversion(500.0, "back_to_back");
      check_conversion(3.0, "back_to_back");
      check_conversion(983.0, "back_to_back");
    end else if (test_case == "no_stop_by_63") begin
      check_overflow(1300.0, 1, 1, "no_stop_by_63");
      check_overflow(1900.0, 1, 1, "no_stop_by_63_aliased");
    end else if (test_case == "stop_only") begin
      check_overflow(0.0, 0, 1, "stop_only");
    end else if (test_case == "start_only") begin
      check_overflow(0.0, 1, 0, "start_only");
    end else if (test_case == "late") begin
      check_overflow(2500.0, 1, 1, "late");
    end else if (test_case == "wide") begin
      int earlier;
      bit seen;
      for (int n = 0; n < 3; n++) begin
        earlier = valids;
        start = 1;
        #(500.0);
        stop = 1;
        #(300000.0);
        start = 0;
        stop = 0;
        #(1000000.0);
        check(valids == earlier + 1, $sformatf("wide pulse %0d: %0d valids", n, valids - earlier));
        check(last_code == expected_code(500.0) && last_overflow === 1'b0,
              $sformatf("wide pulse %0d: code %0d", n, last_code));
        $display("RESULT case=wide pulse=%0d valids=%0d code=%0d", n, valids - earlier,
                 last_code);
      end
    end else if (test_case == "rate") begin
      real began, worst = 0;
      bit seen;
      for (int phase = 0; phase < 8; phase++) begin
        @(posedge refclk);
        #(phase * refclk_period / 8.0 + 1.0);
        began = $realtime;
        convert(1183.0, 1000.0, seen);
        check(seen && last_code == 63, $sformatf("rate: code %0d", last_code));
        while (clr !== 1'b0) #100;
        if ($realtime - began > worst) worst = $realtime - began;
        #(5 * refclk_period);
      end
      $display("RESULT case=rate cycle_ns=%0.2f", worst / 1000.0);
      check(worst <= 250000.0, $sformatf("conversion cycle %0.1f ns", worst / 1000.0));
    end else if (test_case == "test_fast") begin
      enter_mode(1, 0);
      check_windows(0, 10);
    end else if (test_case == "test_slow") begin
      enter_mode(1, 1);
      check_windows(1, 10);
    end else if (test_case == "test_switch") begin
      enter_mode(1, 0);
      check_windows(0, 4);
      enter_mode(1, 1);
      check(!en_slow && !en_fast, "rings still running after switching ring_sel");
      check_windows(1, 4);
      enter_mode(1, 0);
      check_windows(0, 4);
      enter_mode(0, 1);
      check(!en_slow && !en_fast, "rings still running after leaving test mode");
      slow_period = fast_period + 20.0;
      check_conversion(503.0, "after_test");
      check_conversion(203.0, "after_test");
    end else begin
      failures++;
      $display("FAIL unknown case %s", test_case);
    end

    if (failures == 0) $display("PASS %s", test_case);
    else $display("FAILED %s with %0d failures", test_case, failures);
    $finish;
  end

  initial begin
    #(5e9);
    $display("FAIL %s timed out", test_case);
    $finish;
  end

endmodule
