`timescale 1ps / 1fs

module logic_tb;

  import cuyver_model_pkg::required;

  localparam real ConversionRefclkPs = 20000.0;
  localparam real TestRefclkPs = 200000.0;
  localparam real AloneSlotPs = 2000000.0;
  localparam real RateSlotPs = 500000.0;
  localparam real LimitSlotPs = 1000000.0;
  localparam real PulsePs = 1000.0;
  localparam real RangePs = 1000.0;
  localparam real AliasSpanPs = 300.0;
  localparam real PointsPerLsb = 4.0;
  localparam real WatchdogPs = 5e9;
  localparam int  CodeMax = 63;
  localparam int  TimeoutCycles = 16;
  localparam int  OverRangePoints = 8;
  localparam int  Windows = 10;
  localparam int  SwitchWindows = 4;
  localparam int  MaxPoints = 1024;
  localparam int  Cases = 11;

  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_mode = 1'b0;
  logic       ring_sel = 1'b0;
  logic [5:0] trim = 6'd0;
  logic [2:0] trim_fast = 3'd0;
  wire [16:0] code;
  wire        valid;
  wire        overflow;

  cuyver_model dut (
      .start    (start),
      .stop     (stop),
      .refclk   (refclk),
      .rst_n    (rst_n),
      .test_mode(test_mode),
      .ring_sel (ring_sel),
      .trim     (trim),
      .trim_fast(trim_fast),
      .code     (code),
      .valid    (valid),
      .overflow (overflow)
  );

  real refclk_ps = ConversionRefclkPs;

  always #(refclk_ps / 2.0) refclk = !refclk;

  // ring periods
  real slow_period_ps;
  real slow_period_code;
  real slow_unit;
  real fast_period_ps;
  real fast_period_code;
  real fast_unit;
  int  trim_code;
  int  coarse_code;
  int  other_code;
  real fast_ps;
  real slow_ps;
  real lsb_ps;


  function automatic real slow_period(input int code_in);
    return slow_period_ps / (1.0 + slow_unit * (code_in - slow_period_code));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // checks
  int    failures = 0;
  int    checks = 0;
  int    case_index = 0;
  string case_name = "power_up_reset";

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endtask

  function automatic string name_of(input int index);
    case (index)
      0:       return "power_up_reset";
      1:       return "sweep";
      2:       return "back_to_back";
      3:       return "stop_only";
      4:       return "start_only";
      5:       return "over_range";
      6:       return "alias";
      7:       return "reset_conversion";
      8:       return "test_mode";
      9:       return "mode_change";
      10:      return "reset_test_mode";
      default: return "none";
    endcase
  endfunction

  task automatic begin_case(input int index);
    case_index = index;
    case_name  = name_of(index);
  endtask

  // valid pulses, sampled mid-cycle
  int          valids = 0;
  logic [16:0] last_code;
  logic        last_overflow;
  real         last_valid_ps = 0.0;

  always @(negedge refclk)
    if (valid === 1'b1) begin
      valids++;
      last_code     = code;
      last_overflow = overflow;
      last_valid_ps = $realtime;
    end

  // unknown outputs at every refclk edge from the first reset assertion on
  logic        watching = 1'b0;
  logic [19:0] unknown_seen = '0;

  function automatic string bit_name(input int index);
    if (index < 17) return $sformatf("code[%0d]", index);
    if (index == 17) return "valid";
    if (index == 18) return "overflow";
    return "clr";
  endfunction

  always @(posedge refclk or negedge refclk)
    if (watching) begin
      logic [19:0] outputs;
      outputs = {dut.clr, overflow, valid, code};
      for (int index = 0; index < 20; index++)
        if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown_seen[index]) begin
          unknown_seen[index] = 1'b1;
          $display("UNKNOWN %s is %b at %0.3f ns in %s (rst_n %b)", bit_name(index),
                   outputs[index], $realtime / 1000.0, case_name, rst_n);
        end
    end

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("logic_tb finished");
  endtask

  // pins and waits
  task automatic launch(input real interval_ps, input bit use_start, input bit use_stop);
    fork
      if (use_start) begin
        start = 1'b1;
        #(PulsePs) start = 1'b0;
      end
      if (use_stop) begin
        #(interval_ps) stop = 1'b1;
        #(PulsePs) stop = 1'b0;
      end
    join_none
  endtask

  task automatic wait_valid(input int cycles, output bit seen);
    int earlier;
    earlier = valids;
    for (int cycle = 0; cycle < cycles && valids == earlier; cycle++) @(negedge refclk);
    seen = valids != earlier;
  endtask

  task automatic wait_clr_low(input int cycles);
    for (int cycle = 0; cycle < cycles && dut.clr !== 1'b0; cycle++) @(posedge refclk);
    check(dut.clr === 1'b0, $sformatf("clr still high after %0d refclk cycles", cycles));
    #(refclk_ps / 4.0);
  endtask

  function automatic bit rings_stopped();
    return dut.en_slow === 1'b0 && dut.en_fast === 1'b0;
  endfunction

  // one START and STOP in a slot of its own; the valids of the whole slot are counted
  task automatic convert(input real interval_ps, input bit use_start, input bit use_stop,
                         input real slot_ps, output int seen, output logic [16:0] result,
                         output logic flag, output real latency_ps);
    int  earlier;
    real began;
    check(dut.clr === 1'b0, $sformatf("clr high at the START of %0.2f ps", interval_ps));
    earlier = valids;
    began   = $realtime;
    launch(interval_ps, use_start, use_stop);
    #(slot_ps);
    seen       = valids - earlier;
    result     = seen > 0 ? last_code : 'x;
    flag       = seen > 0 ? last_overflow : 1'bx;
    latency_ps = seen > 0 ? last_valid_ps - began : -1.0;
  endtask

  task automatic expect_code(input real interval_ps, input real slot_ps, input logic [16:0] want,
                             input string label);
    int          seen;
    logic [16:0] result;
    logic        flag;
    real         latency;
    convert(interval_ps, 1'b1, 1'b1, slot_ps, seen, result, flag, latency);
    check(seen == 1, $sformatf("%s %0.2f ps gave %0d valids, want 1", label, interval_ps, seen));
    if (seen > 0)
      check(result === want && flag === 1'b0,
            $sformatf("%s %0.2f ps gave code %0d overflow %b, want %0d", label, interval_ps,
                      result, flag, want));
  endtask

  task automatic expect_overflow(input real interval_ps, input bit use_start, input bit use_stop,
                                 input string label, output real latency_ps);
    int          seen;
    logic [16:0] result;
    logic        flag;
    convert(interval_ps, use_start, use_stop, LimitSlotPs, seen, result, flag, latency_ps);
    check(seen == 1, $sformatf("%s gave %0d valids, want 1", label, seen));
    if (seen > 0)
      check(flag === 1'b1 && result === 17'(CodeMax),
            $sformatf("%s gave code %0d overflow %b, want overflow", label, result, flag));
  endtask

  // reset at any time: outputs held while low, released clear of the refclk edges
  task automatic apply_reset(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(posedge refclk);
    #(refclk_ps / 4.0);
    check(dut.clr === 1'b1 && valid === 1'b0 && overflow === 1'b0 && code === '0,
          $sformatf("during reset clr %b valid %b overflow %b code %0d", dut.clr, valid, overflow,
                    code));
    check(rings_stopped(), "a ring runs during reset");
    rst_n = 1'b1;
  endtask

  // test mode
  task automatic set_refclk(input real period_ps);
    @(posedge refclk);
    refclk_ps = period_ps;
  endtask

  task automatic change_mode(input bit mode, input bit select);
    bit raised;
    test_mode = mode;
    ring_sel  = select;
    raised    = 1'b0;
    for (int cycle = 0; cycle < 6 && !raised; cycle++) begin
      @(posedge refclk);
      #1;
      raised = dut.clr === 1'b1;
    end
    check(raised, $sformatf("test_mode %b ring_sel %b did not assert clr", mode, select));
    wait_clr_low(12);
    check(rings_stopped(), $sformatf("a ring runs after test_mode %b ring_sel %b", mode, select));
  endtask

  // START and STOP together, then counted windows of the selected ring
  task automatic count_windows(input bit select, input int windows, input real period_ps);
    real want;
    real previous;
    bit  seen;
    int  lowest;
    int  highest;
    want    = refclk_ps / period_ps;
    lowest  = 1 << 17;
    highest = -1;
    launch(0.0, 1'b1, 1'b1);
    for (int window = 0; window < windows; window++) begin
      wait_valid(8, seen);
      check(seen, $sformatf("ring %0d gave no valid for window %0d", select, window));
      if (!seen) return;
      check(last_overflow === 1'b0 && !$isunknown(last_code)
            && magnitude(last_code - want) <= 1.0,
            $sformatf("ring %0d window %0d counted %0d overflow %b, want %0.2f", select, window,
                      last_code, last_overflow, want));
      if (window > 0)
        check(magnitude(last_valid_ps - previous - 2.0 * refclk_ps) < 1.0,
              $sformatf("ring %0d windows %0.1f ns apart, want %0.1f ns", select,
                        (last_valid_ps - previous) / 1000.0, 2.0 * refclk_ps / 1000.0));
      previous = last_valid_ps;
      if (int'(last_code) < lowest) lowest = last_code;
      if (int'(last_code) > highest) highest = last_code;
    end
    $display({"case %s: ring %0d at trim %0d, %0d windows of %0.0f ns, counts %0d to %0d, ",
              "want %0.2f"}, case_name, select, trim, windows, refclk_ps / 1000.0, lowest, highest,
             want);
  endtask

  // conversions alone over the range, indexed by interval
  real         intervals [0:MaxPoints-1];
  logic [16:0] alone [0:MaxPoints-1];
  int          points = 0;
  int          zero_code;
  int          middle;

  task automatic sweep();
    int          seen;
    logic [16:0] result;
    logic        flag;
    real         latency;
    real         step;
    real         end_ps;
    int          previous;
    real         worst_error;

    step   = lsb_ps / PointsPerLsb;
    convert(0.0, 1'b1, 1'b1, AloneSlotPs, seen, result, flag, latency);
    check(seen == 1 && flag === 1'b0 && !$isunknown(result),
          $sformatf("zero interval gave %0d valids, code %0d overflow %b", seen, result, flag));
    if (!(seen == 1 && flag === 1'b0 && !$isunknown(result))) return;
    zero_code    = result;
    intervals[0] = 0.0;
    alone[0]     = result;

    // up to code 62, and at least to the end of the specified range
    end_ps = (CodeMax - 1 - zero_code) * lsb_ps;
    if (end_ps < RangePs) end_ps = RangePs;
    points = $rtoi($floor(end_ps / step)) + 1;
    if (points > MaxPoints) $fatal(1, "logic_tb: %0d sweep points, at most %0d", points, MaxPoints);

    previous    = zero_code;
    worst_error = 0.0;
    for (int index = 1; index < points; index++) begin
      real interval;
      real error;
      interval         = index * step;
      intervals[index] = interval;
      convert(interval, 1'b1, 1'b1, AloneSlotPs, seen, result, flag, latency);
      alone[index] = result;
      check(seen == 1, $sformatf("%0.2f ps gave %0d valids, want 1", interval, seen));
      if (seen == 0) continue;
      error = result - zero_code - interval / lsb_ps;
      check(flag === 1'b0, $sformatf("%0.2f ps gave overflow", interval));
      check(result >= previous, $sformatf("code fell from %0d to %0d at %0.2f ps", previous,
                                          result, interval));
      check(!$isunknown(result) && magnitude(error) <= 1.0,
            $sformatf("%0.2f ps gave code %0d, %0.2f LSB from the zero-interval code %0d",
                      interval, result, error, zero_code));
      if (!$isunknown(result)) previous = result;
      if (magnitude(error) > magnitude(worst_error)) worst_error = error;
    end
    middle = points / 2;
    $display({"case sweep: %0d intervals from 0 to %0.2f ps, LSB %0.3f ps, codes %0d to %0d, ",
              "error %0.2f LSB at worst"}, points, intervals[points-1], lsb_ps, zero_code, previous,
             worst_error);
  endtask

  // the sweep's intervals at 2 MS/s in a fixed shuffled order
  task automatic back_to_back();
    int          order [0:MaxPoints-1];
    int unsigned state;
    int          pick;
    int          swap;
    int          differ;
    state = 32'd20240601;
    for (int index = 0; index < points; index++) order[index] = index;
    for (int index = points - 1; index > 0; index--) begin
      state        = state * 32'd1664525 + 32'd1013904223;
      pick         = (state >> 8) % (index + 1);
      swap         = order[index];
      order[index] = order[pick];
      order[pick]  = swap;
    end
    differ = failures;
    for (int index = 0; index < points; index++)
      expect_code(intervals[order[index]], RateSlotPs, alone[order[index]], "at 2 MS/s");
    $display("case back_to_back: %0d conversions 500 ns apart, %0d failed checks", points,
             failures - differ);
  endtask

  initial begin
    real latency;
    real step;
    real from_ps;
    real to_ps;

    slow_period_ps   = required("slow_period_ps");
    slow_period_code = required("slow_period_code");
    slow_unit        = required("slow_unit");
    fast_period_ps   = required("fast_period_ps");
    fast_period_code = required("fast_period_code");
    fast_unit        = required("fast_unit");

    // both rings at their measured codes
    trim_code = $rtoi(slow_period_code + 0.5);
    if (magnitude(trim_code - slow_period_code) > 1e-6 || trim_code < 0 || trim_code > 63)
      $fatal(1, "logic_tb: slow_period_code %g is not a trim code", slow_period_code);
    coarse_code = $rtoi(fast_period_code + 0.5);
    if (magnitude(coarse_code - fast_period_code) > 1e-6 || coarse_code < 0 || coarse_code > 7)
      $fatal(1, "logic_tb: fast_period_code %g is not a coarse code", fast_period_code);
    trim      = 6'(trim_code);
    trim_fast = 3'(coarse_code);
    fast_ps   = fast_period_ps;
    slow_ps = slow_period(trim_code);
    lsb_ps  = slow_ps - fast_ps;
    if (!(lsb_ps > 0.0)) $fatal(1, "logic_tb: the slow ring is not slower (%g ps)", lsb_ps);

    // the code that sets the slow ring furthest from the fast one in test mode
    other_code = magnitude(slow_period(0) - fast_ps) > magnitude(slow_period(63) - fast_ps)
                 ? 0 : 63;

    // power-up reset as an edge on rst_n, because a low level from time zero reaches no flop
    // before its clock does
    begin_case(0);
    #1000;
    watching = 1'b1;
    apply_reset(5);
    wait_clr_low(10);
    check(valid === 1'b0 && overflow === 1'b0 && code === '0, "outputs after reset");
    begin
      int earlier;
      earlier = valids;
      repeat (20) @(posedge refclk);
      check(valids == earlier, "valid without a conversion");
      check(dut.clr === 1'b0, "clr high while idle");
    end

    begin_case(1);
    sweep();

    begin_case(2);
    if (points > 1) back_to_back();
    else check(1'b0, "not run, the sweep gave no codes");

    begin_case(3);
    expect_overflow(0.0, 1'b0, 1'b1, "STOP alone", latency);
    if (points > 1) expect_code(intervals[middle], AloneSlotPs, alone[middle], "next");

    begin_case(4);
    expect_overflow(0.0, 1'b1, 1'b0, "START alone", latency);
    if (latency >= 0.0)
      check(latency >= TimeoutCycles * refclk_ps,
            $sformatf("START alone overflowed %0.1f ns after START, before the %0d-cycle timeout",
                      latency / 1000.0, TimeoutCycles));
    if (points > 1) expect_code(intervals[middle], AloneSlotPs, alone[middle], "next");

    // past code 63, short of one slow period
    begin_case(5);
    from_ps = (CodeMax + 2 - zero_code) * lsb_ps;
    to_ps   = slow_ps - 2.0 * lsb_ps;
    for (int index = 0; index < OverRangePoints; index++) begin
      real interval;
      interval = from_ps + index * (to_ps - from_ps) / (OverRangePoints - 1);
      expect_overflow(interval, 1'b1, 1'b1, $sformatf("%0.2f ps", interval), latency);
    end
    if (points > 1) expect_code(intervals[middle], AloneSlotPs, alone[middle], "next");

    // one slow period and more: below Tslow less the stop-path offset it is past code 63 anyway
    begin_case(6);
    step = lsb_ps / PointsPerLsb;
    begin
      int earlier;
      earlier = failures;
      for (int index = 0; index * step <= 2.0 * lsb_ps + AliasSpanPs; index++) begin
        real interval;
        interval = slow_ps - 2.0 * lsb_ps + index * step;
        expect_overflow(interval, 1'b1, 1'b1, $sformatf("%0.2f ps (Tslow %+0.2f ps)", interval,
                                                        interval - slow_ps), latency);
      end
      $display("case alias: %0.2f to %0.2f ps around Tslow %0.2f ps, %0d failed checks",
               slow_ps - 2.0 * lsb_ps, slow_ps + AliasSpanPs, slow_ps, failures - earlier);
    end
    if (points > 1) expect_code(intervals[middle], AloneSlotPs, alone[middle], "next");

    // reset while both rings run
    begin_case(7);
    if (points > 1) begin
      int earlier;
      earlier = valids;
      launch(intervals[points-1], 1'b1, 1'b1);
      #(intervals[points-1] + 20000.0);
      check(dut.en_slow === 1'b1 && dut.en_fast === 1'b1 && valids == earlier,
            "the conversion was not running when reset came");
      apply_reset(3);
      wait_clr_low(10);
      repeat (20) @(posedge refclk);
      check(valids == earlier, $sformatf("%0d valids from the conversion cut by reset",
                                         valids - earlier));
      expect_code(intervals[middle], AloneSlotPs, alone[middle], "after reset");
      expect_code(intervals[points-1], AloneSlotPs, alone[points-1], "after reset");
    end else check(1'b0, "not run, the sweep gave no codes");

    // ten windows of each ring at the measured code
    begin_case(8);
    set_refclk(TestRefclkPs);
    change_mode(1'b1, 1'b0);
    count_windows(1'b0, Windows, fast_ps);
    change_mode(1'b1, 1'b1);
    count_windows(1'b1, Windows, slow_ps);

    // ring_sel back and forth with the slow ring set apart, then out of test mode
    begin_case(9);
    change_mode(1'b1, 1'b0);
    trim = 6'(other_code);
    count_windows(1'b0, SwitchWindows, fast_ps);
    change_mode(1'b1, 1'b1);
    count_windows(1'b1, SwitchWindows, slow_period(other_code));
    change_mode(1'b1, 1'b0);
    count_windows(1'b0, SwitchWindows, fast_ps);
    change_mode(1'b0, 1'b1);
    trim = 6'(trim_code);
    set_refclk(ConversionRefclkPs);
    if (points > 1) begin
      expect_code(intervals[middle], AloneSlotPs, alone[middle], "after test mode");
      expect_code(intervals[points/4], RateSlotPs, alone[points/4], "after test mode");
      expect_code(intervals[points-1], RateSlotPs, alone[points-1], "after test mode");
    end
    set_refclk(TestRefclkPs);
    trim = 6'(other_code);
    change_mode(1'b1, 1'b1);
    count_windows(1'b1, SwitchWindows, slow_period(other_code));

    // reset between two windows; test_mode stays high, so the controller enters it again
    begin_case(10);
    @(posedge refclk);
    #(refclk_ps / 4.0);
    check(dut.en_slow === 1'b1 && dut.en_fast === 1'b1,
          "the rings were not running when reset came");
    apply_reset(3);
    wait_clr_low(12);
    check(rings_stopped(), "a ring runs after reset in test mode");
    count_windows(1'b1, SwitchWindows, slow_period(other_code));
    change_mode(1'b0, 1'b0);
    trim = 6'(trim_code);
    set_refclk(ConversionRefclkPs);
    if (points > 1) expect_code(intervals[middle], AloneSlotPs, alone[middle], "after test mode");

    case_index = Cases;
    report();
    $finish(0);
  end

  // a hung case still ends in a count
  initial begin
    #(WatchdogPs);
    failures++;
    $display("FAIL %s: did not complete in %0.1f us of simulated time", case_name,
             WatchdogPs / 1e6);
    for (int index = case_index + 1; index < Cases; index++) begin
      failures++;
      $display("FAIL %s: not run", name_of(index));
    end
    report();
    $finish(0);
  end

endmodule
