Design notes
============

Each entry is a failure met while designing the first circuit, with its cause and the fix.
Figures come from ngspice runs of the schematic at the corner named; "open" marks a failure
that still stands and has its row in ``signoff/pending``.

Ring
----

Seven-stage ring too slow
   Seven starved stages with lvt inverters ran at 4 to 6 ns. The lvt pfet needs L of at least
   0.35 um, and its gate dominates each node, so the unstarved delay alone was about 1.8 ns.
   Fix: three stages (the NAND and two inverters).

pmos bias diode out of headroom
   A DAC sinking current out of a pmos diode on vloc drove the diode gate below ground at
   4 uA. Fix: the DAC sources current from vdd into each ring's nmos diode, and the ring
   mirrors it into its own pmos diode.

Untrimmed mismatch of 9 to 19 percent
   Mismatch samples gave an LSB of -370 ps. The per-ring mirrors (down to 1 um2) ran in weak
   inversion, and the minimum inverters (lvt nfet threshold near 0.6 V at every length) set the
   falling edges instead of the starving devices. Fix: bias and starving devices at L of 4 to
   8 um in strong inversion, inverter nfets 2.5 um wide. Open: the period difference of the two
   rings still has a sigma of about 1.3 percent (28 ps) in five samples, against the plan's
   15 ps; trim covers about two sigma.

Taps read "lags" while stopped
   With taps from s1 a stopped slow ring rested with tap low, which reads "lags", and the
   detector clock rested high, so the detector evaluated as soon as clr released. A STOP with
   no START could then arm. Fix: taps and detector clock from s2, which rests high.

Duty-cycle loss at the tap buffer
   The first tap inverter had a high trip point (weak lvt nfet), so the partial early swings of
   the ring gave pulses of 0.2 to 0.5 ns that the detector clock buffer swallowed for 4 ns.
   Fix: a sense inverter with nfet and pfet of equal width.

Stop-path offset
   Two inverters after the tap gave 400 ps; the detector itself samples well after its clock
   crosses, which put the effective offset at 280 ps, 14 LSB. Fix: the clock is one inverter
   from s2. The offset then moved from 1 LSB to 6.6 LSB as the sense inverter went from 0.84
   to 1.26 um; 1 um gives 66 ps, 3.6 LSB (skew bench, typical, no mismatch).

First half-period short
   A started ring's first half-period is about 0.35 ns at typical, because the starving nodes
   hold charge while stopped. The detector needs about 0.26 ns to resolve at typical, so the
   first reading can turn while the slow taps swing back. The readings after it are sound, and
   the controller only arms on a "lags" reading, so conversions are unaffected. The skew bench
   judges the second reading and takes one measured LSB off it. Open for the multi-phase
   detector work: a precharge of the starving nodes to their running level.

Period set by thresholds, not by the bias current
   Both sides of every stage were starved, and at slow_cold the lvt pfet in series with its
   starving device ran into triode, so 10% more reference current shortened the fast period by
   only 1.5 to 1.9% (S = d(ln T)/d(ln I) of 0.19 to 0.24) and the period spread 1.86 to 1 over
   the corners. Fix: each stage is now a current-steering stage. A 1:1 mirror of the ring's bias
   diode feeds a pair of switches, one discharging the output (gate at the stage input) and one
   taking the current from vloc. The steering gate is vst, half the ring current through
   20 kohm below vloc, so it sits about 0.1 V under vloc at every corner and the source's drain
   hardly moves when the current changes branch. The pull-up is an unstarved lvt pfet. Three
   earlier forms of the stage failed, each recorded as a ring sensitivity attempt: steering from
   the bias gate (the source drain sat near triode and dumped charge into the output), from the
   stage output (S 0.49 at slow_cold, where each fall waited for the end of the input's rise), and
   from an inverter of the input (S 0.03 to 0.37). The ring bench now gives:

   ==========  =====  ==========  ========  ================  ==============
   Corner      S      Tfast (ns)  vloc (V)  clock high        core current
   ==========  =====  ==========  ========  ================  ==============
   typical     1.30   2.42        1.034     0.36              244 uA
   slow_cold   0.76   2.62        0.995     0.53              204 uA
   fast_hot    1.35   2.49        1.082     0.15              271 uA
   ==========  =====  ==========  ========  ================  ==============

   (``signoff sim signoff/cuyver.toml ring --corner CORNER``, schematic; the bench costs about
   15 s of CPU a corner.) Open: S is above 1 at typical and fast_hot, because the switch and the
   steering device share the current while the input nears vloc, and that share grows with the
   current. S*T therefore spreads 1.7 to 1 over the corners, against 1.22 in the plan. At
   fast_hot the ring nodes swing only from about 0.5 V to vloc and the detector clock is high
   for 15% of the period. The tap sense inverter has a 3 um pfet so that it trips near the ring
   pfet's threshold and still toggles there. Tfast at typical is 2.42 ns, above the plan's 2.2.

Local supply reference
   With the starved ring the running vloc was 1.09 V at fast_hot with vref at 1.65 V. Fix: vref
   is 1.605 V, which gives 1.032, 0.995 and 1.078 V with both rings running (supply bench,
   typical, slow_cold, fast_hot). Each 10 mV of vloc moves Tfast by about 2% at typical.

Dummy sink
   The first dummy drew a fixed 45 uA, while the first ring's running current followed its
   frequency, so vloc stepped +27.8 mV at slow_cold and -19.7 mV at fast_hot when both rings
   started. In the steering ring each source draws its current whether the ring runs or not, so
   what the dummy replaces is the switching current of the nodes, taps and detector, which
   follows the ring current because the period does. Fix: the dummy sink mirrors 3.4 times the
   ring current from the bias diode (w=16 and w=11, l=8). The vloc step is 1.9, 3.3 and 2.3 mV at
   typical, slow_cold and fast_hot (supply bench).

Mismatch of the ring current
   The first-edge skew budget of 4 ps a ring needs the ring's period to match within about
   0.35% over the 1.1 ns to the first tap edge. The contributors, from sigma Vth = A/sqrt(WL)
   and the gm/Id of each device at typical:

   =============================  ==============  =============  ======  ================
   Device                         W/L (um)        sigma Vth      gm/Id   sigma of period
   =============================  ==============  =============  ======  ================
   DAC base pfet, one a ring      14.3/4          1.44 mV        5.7/V   0.82%
   ring bias diode                8/8             0.68 mV        6.2/V   0.42%
   stage sources, three           8/8             0.68 mV        4.9/V   0.19%
   DAC units at mid code          32 of 2/4       3.85 mV        27/V    0.06%
   stage pull-up pfets, three     3/0.35          10.6 mV        trip    1.5%
   =============================  ==============  =============  ======  ================

   The pfet term is the threshold mismatch over a ramp of about 0.4 V, averaged over the three
   stages. In all, one ring's period has a sigma near 1.8%, so the two periods differ by about
   2.5% (61 ps) and one ring's first edge by about 20 ps, against 0.35% and 4 ps. Open: the
   current terms need about 16 times the area in the DAC's output pfet and 8 times in the ring
   mirrors, and the trip term needs a stage whose switching point is set by a large matched
   device or a larger swing.

Stop-path offset of the starved ring
   The detector clock now passes a starved stage at twice the ring current (the delay element in
   the ring), so that the offset scales with the stage delay. In the running ring the clock
   rises 185 ps after the taps cross at typical, and the zero-interval code is 21 at typical and
   36 at slow_cold (range bench, schematic), so 0.95 and 1.05 ns overflow and the conversion
   bench at typical reads overflow at 0.9 ns (codes 38 at 0.2 ns and 53 at 0.5 ns). Two trials at
   typical on the range bench moved it little or too far: twice the current in the delay stage
   gave a zero-interval code of 19, and the clock taken straight from s2 (no delay stage) read
   "leads" at a zero interval and overflowed. Most of the offset is therefore in the tap buffers,
   whose tap and tapb cross 190 ps apart, and in the detector's aperture, not in the delay stage.
   Open: a zero-interval code of 2 to 4 at every corner.

Trim DAC
--------

Non-monotonic weights
   Units of 0.5 to 16 um in one binary series fell in different model bins, so each unit
   carried an extra 40 to 70 nA and code 31 gave more current than code 32. Fix: every weight
   is built from identical 2 um by 4 um units.

LSB followed the supply
   The first DAC mirrored iref through regular pfets, whose threshold is near 1 V. The base
   diode needed 1.56 V of source-gate voltage at 10 uA, so its nmos ran in triode at 1.71 V and
   the ring currents rose 34% from 1.71 to 1.98 V. The LSB changed 69% over the supply range
   and 31% over temperature (lsb bench, typical). Fix: lvt pfets for the diodes, the bases and
   the units. The currents now move 3.5% over the supply range, most of it from the 1 Mohm
   beside iref, and the LSB 1.5%; over temperature it moves 7% (lsb bench, typical).

Trim step and range over the corners
   With the starved ring the trim step follows S*T. The DAC unit is 0.11% of the mid-code ring
   current (a 2 um unit against a 44 um diode), the base pfets are 14.3 um, and the fast DAC is
   tied to code 41. The trim bench (schematic) gave:

   ==========  =============  ==============  ================
   Corner      largest step   range           fast period
   ==========  =============  ==============  ================
   typical     5.31 ps        103.7 ps        2.38 ns
   slow_cold   2.85 ps        62.9 ps         2.60 ns
   fast_hot    7.77 ps        123.9 ps        2.46 ns
   ==========  =============  ==============  ================

   The steps also carry about 1 ps of measurement spread from the 20-cycle periods, and each
   trim sweep costs about 9 CPU minutes. Open: with S*T spread 1.7 to 1 no single unit meets
   both rows, so the unit is set by the range at slow_cold and the step row is missed at typical
   and fast_hot.

LSB after trim
   The lsb bench (schematic) chose codes 34, 31 and 36 and gave 20.9, 19.2 and
   18.1 ps at typical, slow_cold and fast_hot. From 1.71 to 1.98 V the LSB moved 5.95%, 4.2% and
   1.1%, and from -20 to 85 C 4.2%, 1.6% and 13.7%. Open: the supply row at typical, because the
   1 Mohm beside iref moves the ring currents and S is above 1 there.

Unit device outside the model
   An nfet of L=28 um found no model bin. Fix: two L=14 um devices in series.

Supply
------

Follower body effect
   With the body at vss the follower gave vloc of 0.87 V at typical. Fix: the follower sits in
   an isolated p-well tied to vloc, which the layout must give a deep n-well.

Detector
--------

Detector stuck at "lags" at slow_cold
   Every conversion at slow_cold and fast_hot overflows, even at 0.2 ns (conversion bench,
   sign-off run). At slow_cold the fast ring's clock is low only 0.9 ns of its 2.7 ns period,
   and the 1 um precharge devices leave the node that won the last decision at 0.78 V against
   1.1 V on the other, so the latch keeps deciding "lags". Attempt: precharge devices of 2 um
   on the outputs and 0.7 um inside, with a 2.52 um clock inverter. slow_cold then converted
   (code_error_lsb 1.11) and fast_hot gave 3.7 LSB, but at typical 0.5 ns overflowed
   (code_error_lsb 34), so the attempt was taken back. Open: a detector that precharges fully in
   a third of a period without loading its clock, and a ring whose duty cycle stays near half.

Stop-path offset over corners
   The detector samples a corner-dependent time after its clock crosses. With the attempted
   sizes above the offset was about 7 LSB at typical and 11 LSB at slow_cold, and negative at
   fast_hot, where a zero interval reads "leads" from the start and never arms (skew deck at
   each corner, no mismatch). With the committed sizes it is 3.6 LSB at typical. Open: a
   detector whose aperture tracks the ring delays, or a clock path that matches the data path.

Decision at slow_cold
   The detector and its level-up take 1.22 ns at slow_cold with vloc at 0.92 V (block bench),
   against 0.5 T. The half period at slow_cold is 1.35 ns (trim bench), and vloc there runs
   near 1.06 V; the block bench was not run at that vloc, so the margin is not shown. Open.

Simulation
----------

Whole-converter CPU time
   The controller is 64 flip-flops and about 3,000 MOSFETs, twice the plan's estimate, and one
   300 ns conversion took 540 s of CPU time. KLU halves that (295 s, same code). A 200 ps print
   step cut it to 130 s but changed the code from 32 to overflow, so the benches keep 50 ps.

CPU time of the benches
   Measured on the schematic at typical, one ngspice thread a run, with other runs beside it:
   the conversion bench (trim search and three conversions 500 ns apart) took 22.7 CPU
   minutes, so one conversion with its 500 ns of waiting costs about 7; the ripple bench 20.6;
   one tester point (one ring, 200 ns window) 10.5; the skew bench about 1.1 a sample; one trim
   code about 9 s. The controller's kit cells are most of the cost. The CPU time of a whole CI
   run is printed at the end of ``.ci/run``.

Thresholds in control blocks
   ``{vsup/2}`` inside ``.control`` is not a parameter expression there and failed every
   measure. Fix: the benches write the threshold as a number.

Controller in Icarus
--------------------

The conversion, ripple, range and tester benches run the controller's Yosys netlist in Icarus
through d_cosim, with the kit's functional Verilog models. In those models only flip-flops and
latches carry a delay (UNIT_DELAY), so it is set to 0.3 ns, the clock-to-output delay of
dfrtp_1 and dfrtn_1 at light load in the tt Liberty (0.28 to 0.37 ns). A unit of 1 ns would put
half a ring period into every flop of the ring clock domain. The power deck keeps the controller
as transistors.

d_cosim output delay
   A pass-through module under d_cosim gave 1.04 ns from input to output whatever its
   timescale, because d_cosim delays every output by its ``delay`` parameter, 1 ns unless set.
   With 1 ps the ripple bench (typical, schematic) failed on two "time reversal" errors of 21
   and 3 ps, both as clr rose at the end of a conversion: ngspice accepted a step that ended
   before the time Icarus had already reached. A pass-through with no delay of its own also
   lost four edges of one output after four inputs switched at once. Fix: 50 ps. The ripple
   deck then ran without a reversal and gave the same codes, and the zero-delay pass-through
   kept every edge. The runner now fails any run whose log shows d_cosim out of step.

Controller outputs unknown
   Every controller output went to x 50 ns after the first START (conversion deck at typical,
   schematic, trim code 32). The clock gate's latch has no reset and the ring clocks rest high,
   so the kit model kept the latch at x from time zero. The counter's first bit went x when the
   clear released, and done followed at the first fast edge. Fix: the generated Verilog top
   holds the gate's clock low for the first 5 ns of reset, which loads the latch as silicon
   powers up to a level. The Icarus test of that top fails without it.

Codes moved with the time-step tolerance
   XSPICE lowers trtol from 7 to 1 when a d_cosim instance is present. With it the 0.2 ns
   conversion alone read 17 against 16 with the transistor controller, because the first fast
   edge came 13 ps later and the first slow edge 11 ps earlier. With ``set xtrtol=7`` the edges
   agreed with the transistor run within 1 ps and the code was 16. The whole-converter benches
   therefore set xtrtol=7, as every other bench runs at 7. Open: the tolerance alone moves the
   rings' edges by about two thirds of an LSB, so a code near a decision can move by one with
   any change to the time steps.

Both controllers on one conversion
   The conversion deck at typical (schematic, trim code 32, LSB 19.53 ps) was run with the
   controller in Icarus and as kit-cell transistors (``signoff sim signoff/cuyver.toml conversion
   --corner typical`` and ``signoff sim benches/both_ways.toml conversion_transistors --corner
   typical``).

   ==================  ===============  ================  ==========  ========
   Controller          0.9, 0.2, 0.5 ns  code_error_lsb   user CPU    peak RSS
   ==================  ===============  ================  ==========  ========
   Icarus (d_cosim)    52, 16, 31        0.36             133 s       279 MB
   kit-cell MOSFETs    52, 15, 31        1.16             1543 s      2.0 GB
   ==================  ===============  ================  ==========  ========

   The 0.2 ns code differs by one. The same decks with the ring clocks, taps, hit and enables
   saved show the fast and slow detector clocks within 1 ps of each other in both runs, so the
   analog part converts alike. In the 0.5 and 0.9 ns conversions hit rises 440 to 500 ps before
   the fast clock edge that samples it. In the 0.2 ns conversion the deciding edge pair was only
   about 5 ps past the detector's trip point, the latch regenerated slowly, and hit rose 0.5 ps
   after that clock edge with the Icarus controller and 48 ps before it with the transistor one,
   so the two counters stopped one edge apart. The cause is the detector's decision time for a
   small difference, which is the detector_decision row. Open until that row is met.
