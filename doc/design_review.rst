Design review
=============

The plan was reviewed before design work in three passes (ordinary operation; limits, errors and
mode changes; budgets), and a second review added three cases on test mode and the receivers.
Each finding below gives the failing case, its severity, the fix and the test or run that
covers it. "Open" means the covering run exists but the figure is not met yet, and the row
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector reads the slow tap's level, so an interval longer than the tap's high time
       reads "leads" at the first edge and converts to 0.
     - serious
     - The controller arms on the first "lags" reading and stops at the first "leads" after it.
       A stop-path offset makes a zero interval read "lags". The range becomes Tslow less the
       offset.
     - ``range`` bench at every corner: 0.95 and 1.05 ns convert, 1.4 ns and STOP alone read
       overflow (project rows ``range_*``). Open: the zero-interval offset leaves the window at
       slow_cold and fast_hot. ``model`` bench at every corner: the model, with the corner's
       block parameters, swept from 0 to 1.5 ns at 20 points a LSB, reads overflow from the end
       of the range to 1.5 ns with no aliased code (project row ``model_no_alias``).
   * - R2
     - The detector latch keeps the last "leads" decision, so every conversion after the first
       stops at code 0.
     - serious
     - clr clears the detector and its dummy to "leads", which cannot arm. A stopped slow ring
       also reads "leads", because its taps rest with tap high. The reading passes one clk_fast
       flop before the controller acts.
     - ``conversion`` bench converts 0.9, 0.2 and 0.5 ns 500 ns apart in one run and judges every
       code; ``tests/test_ctrl.py`` holds hit high between conversions.
   * - R3
     - A level-set receiver cannot clear while its pin is still high, so a 300 ns pulse either
       keeps the rings running or sets them again at release.
     - serious
     - The receivers are edge-set flip-flops with data tied high, cleared by clr. A pin still
       high at release is ignored until its next rising edge.
     - ``power`` deck: one conversion on 1 ns and one on 300 ns pulses give exactly two valid
       pulses (project row ``valid_per_start``); ``blk_receiver`` bench.
   * - R4
     - A 17-bit synchronous counter misses a 1.6 ns clock at the slow Liberty corner.
     - serious
     - Ripple counter: only the kit clock gate and bit 0 run at the ring rate, and the count is
       read after the closing event has crossed two refclk flops.
     - ``flow`` bench (``make flow``): the stock OpenROAD flow with the ring clocks at 1.6 ns,
       the ripple stages as generated clocks and refclk at 20 ns, at ss_100C_1v60 and
       ff_n40C_1v95 with a 5% derate (rows ``flow_setup``, ``flow_hold``, ``flow_violations``).
       The ring clock's own registers are one or two nands deep for it.
   * - R5
     - Trim step and range leave no margin over the ring period spread.
     - serious
     - Period budget 1.9 to 2.3 ns and a DAC unit near 0.11% of the ring current.
     - ``trim`` bench prints every adjacent step at every corner. Open: the first-cut ring
       spreads 1.38 to 2.75 ns over the corners, so step and range cannot both be met.
   * - R6
     - Whole-converter runs exceed the CPU budget.
     - serious (CI)
     - Ripple counter and a small controller, tester split by ring_sel, runs end when their
       figure is known.
     - CPU times of one conversion, one tester point and the whole CI run are recorded in
       ``doc/notes.rst``.
   * - R7
     - The code carries a fixed offset of several LSB.
     - serious
     - code_error_lsb is taken on differences from the 0.2 ns code, the controller subtracts
       its pipeline latency of 3, and the tied START and STOP code is printed.
     - ``conversion`` prints each code and code minus interval over LSB; ``range`` prints the
       zero-interval code and judges STOP alone as overflow.
   * - R8
     - A late detector decision could change hit inside the setup window of the counter and
       split it.
     - moderate
     - The reading passes one clk_fast flop before it gates the clock; the ripple counter
       changes only through its clock gate.
     - ``code_edge`` bench at slow_cold: the interval at which the core's deciding read turns,
       found by bisection in receivers and core runs, converted by the whole converter and by
       the model (project row ``code_edge``, at most 1 LSB apart).
   * - R9
     - Regular PMOS have no headroom on vloc at the slow, cold corner.
     - moderate
     - Every vloc device is low-Vt with its n-well on vloc, and the follower sits in an isolated
       p-well tied to vloc. vref is 1.65 V.
     - ``supply`` bench: vloc with the rings running at every corner (project row
       ``vloc_running``).
   * - R10
     - Test mode would stop the ring it counts, through done or the no-stop timeout.
     - moderate
     - done and the timeout are inactive in test mode; clr comes only from the mode sequence.
     - ``tester`` bench for both rings; ten-window cases for each ring in ``tests/test_ctrl.py``.
   * - R11
     - The LSB changes about 10% over temperature.
     - moderate (stretch)
     - Budget of T within 4% over temperature where it costs nothing.
     - ``lsb`` bench prints temp_change_pct at every corner (stretch row, gates nothing).
   * - T1
     - The tester counts each ring alone, while a conversion runs both, so the vloc step of a
       ring start lands in the trimmed LSB.
     - serious
     - In test mode the tester starts both rings and ring_sel picks only the one counted. The
       trim and lsb benches measure periods with both rings running.
     - ``tester`` bench starts both rings; ``trim`` and ``lsb`` run both rings.
   * - T2
     - test_mode and ring_sel were taken only while clr was high, so test mode could not be
       entered from idle or left.
     - serious
     - Both pins are synchronised continuously. A change asserts clr, the new value is taken
       once both rings have stopped, and clr is released.
     - ``tester`` bench enters test mode after reset with the pin already high;
       ``tests/test_ctrl.py`` switches ring_sel and leaves test mode.
   * - T3
     - A pulse-into-latch receiver starts a ring late when clr releases during the pulse.
     - serious
     - No pulse option: the receiver is a flip-flop with data tied high, so an edge before
       the release is ignored.
     - ``release`` deck at every corner: START edges from 300 ps before to 300 ps after the
       release; 100 ps before is ignored and 100 ps after starts the ring (project rows
       ``release_*``); ``blk_receiver`` bench.

Review of the first circuit
---------------------------

The first circuit converted at typical only. Its review found the causes below, and a review of
the plan's changes after it added the D findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The rings were barely starved (S = d(ln T)/d(ln I) of 0.19 to 0.24), so the period
       followed thresholds and vloc and spread 1.86 to 1 over the corners.
     - serious
     - A current-steering stage. Each stage's starving source feeds a source-coupled pair, so
       its drain node never swings and the starved falling ramp carries most of the delay.
     - ``ring`` bench at every corner (project row ``ring_sensitivity``, at least 0.7); ``trim``
       bench at every corner (``trim_step``, ``trim_range``, ``fast_period``). S is 0.66 to 1.40
       (whole run, schematic); open: S at slow_cold, and trim step and range, since S*T still
       spreads about 1.7 to 1.
   * - C2
     - The dummy sinks followed the bias while the rings followed their frequency, so vloc
       stepped by up to 28 mV when the rings started.
     - serious
     - The steering stages draw their current whether the ring runs or not. Each ring, and the
       detectors with the tap drivers, draw on their own follower, and each follower's dummy
       sink is a short lvt device gated by its supply, cut while its ring runs and kept off the
       bias diode.
     - ``supply`` bench at every corner (``vloc_step``, ``vloc_budget``), met: the step is -0.9
       to 2.8 mV (whole run, schematic). ``power`` deck: open at 0.755 mW.
   * - C3
     - The detector could not precharge in the ring clock's short low phase at slow_cold, so
       every conversion overflowed there and at fast_hot.
     - serious
     - The latch evaluates in a self-timed pulse from the clock's rise and precharges when that
       pulse ends, so the ring's duty cycle no longer bounds it.
     - ``detector`` bench at every corner on the fast ring's own clock and running vloc (rows
       ``detector_precharge``, ``detector_decision``), met at every corner (whole run,
       schematic); ``conversion`` at every corner, met at typical (1.10 LSB) and slow_cold
       (0.46), open at fast_hot (2.09).
   * - C4
     - The stop-path offset came from the trip points of two unlike inverters.
     - serious
     - A starved delay stage in each ring's tap path, biased from the ring's own bias at four
       times the ring current, and a fast detector clock, so both rings carry the same stop-path
       delay.
     - ``range`` bench at every corner (row ``range_zero_code``, 2 to 4); ``skew`` samples.
       Open: the offset spreads over the corners (1 at typical, overflow at slow_cold, 8 at
       fast_hot, whole run).
   * - C5
     - Rows passed on two overflows.
     - serious
     - The conversion, ripple and range benches exit with an error on an overflow or a missing
       valid where a code is expected, and the range bench judges its overflow cases only
       after a converting 0.95 ns.
     - ``ripple`` and ``range`` benches at every corner.
   * - C6
     - The controller as transistors cost 7 CPU minutes a conversion.
     - serious (CI)
     - The whole-converter benches run the controller's netlist in Icarus through d_cosim, with
       the interface cells as transistors. The power deck keeps the transistor controller.
     - CPU of each bench in ``doc/notes.rst``; CI wall time printed by ``.ci/run``.
   * - C7
     - A code changed with the time step.
     - moderate
     - The conversion deck takes its step as an option, so the same conversion can be run at
       25 ps.
     - ``conversion_half_step`` in ``benches/both_ways.toml``, recorded in ``doc/notes.rst``.
       Open: on the first circuit two codes moved by one.
   * - C8
     - The Icarus tests used a hand-written stand-in for the kit's clock gate.
     - minor
     - The tests, the model and logic benches and d_cosim compile the kit's own Verilog models
       of the cells, and the stand-in is gone.
     - ``make test`` (``tests/test_ctrl.py`` checks that the kit's latch is compiled); ``logic``
       bench.
   * - C9
     - cuyver.trim took a fractional count.
     - minor
     - A count that is not a whole number is refused with the file and line.
     - ``tests/test_trim.py`` on ``tests/cases/trim_fractional_count.csv``.
   * - D1
     - A period-spread row bounded the wrong quantity.
     - serious
     - The mid-code step S*T is held within 1.22 over the corners.
     - ``trim`` and ``ring`` benches at every corner (``trim_step``, ``trim_range``). Open.
   * - D2
     - An offset of 6 LSB overflows below 1 ns.
     - serious
     - The stop-path offset is held at 2 to 4 LSB at every corner.
     - ``range`` bench (rows ``range_zero_code``, ``range_0p95_converts``,
       ``range_1p05_converts``). Open.
   * - D3
     - Continuous dummy current broke the power row.
     - serious
     - Both rings with their loads move at most 0.25 pC a 2 ns cycle.
     - ``power`` deck at typical; ``supply`` bench's ``vloc_step``. Open.
   * - D4
     - The CPU budget missed the aim with the extracted core.
     - serious (CI)
     - No point runs twice, project rows run where they can fail, the trim sweep measures 20
       cycles a code.
     - CI wall time printed by ``.ci/run``; CPU of each bench in ``doc/notes.rst``.
   * - D5
     - Intervals just past the range alias to a small code before the second slow edge can flag
       them.
     - moderate
     - slow_late is set when the second clk_slow edge comes before the first clk_fast edge. The
       clocks' own edges put that boundary about 24 ps past Tslow, inside the aliasing band, so
       the flop that tells slow_late that the fast ring runs is a kit cell, whose delay moves the
       boundary below the band.
     - ``range`` bench at every corner: Tslow + 0.1 ns reads overflow (project row
       ``range_alias_overflows``); ``logic`` bench: every quarter LSB from Tslow - 2 LSB to
       Tslow + 0.3 ns reads overflow; planted fault ``alias_flag_dropped``.
   * - D6
     - IREF's 1 Mohm takes half of the supply row.
     - moderate
     - The supply budget gives it 2.4% and holds the rest to 1.6%. The benches feed iref at its
       stated 10 uA into the diode, with no resistor beside it.
     - ``lsb`` bench supply_change_pct at every corner (``lsb_supply``), met (3.93% at most,
       whole run of commit caf22d6, schematic).

Review of the rebuilt circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - fast_hot, iref 10 uA into the diode, lowest codes: the s1 sense inverter never switched
       and both clocks stopped.
     - serious
     - Sense nfet sourced on ks, a steering-device copy at the stages' source level.
     - ``gaps`` bench (``clock_gap``) and ``make crossings``.
   * - G2
     - ss, -20 C, 1.71 V, low passives: fast ring 3.06 ns, over 3 ns.
     - moderate
     - None kept: a longer steering resistor meets it but drops S under 0.7 at fast_hot.
     - ``make crossings`` (trim bench); ``signoff/pending``.
