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

Period spread over corners
   At a fixed reference current the fast ring runs at 1.45 ns (fast_hot), 1.86 ns (typical) and
   2.69 ns (slow_cold) in the trim bench of the sign-off run, a ratio of 1.86 against the plan's
   1.21. The lvt nfet threshold near
   0.6 V on a 1.05 V supply makes the unstarved part of each edge strongly process and
   temperature dependent. The follower (now 80 um) and vref of 1.65 V were raised to keep the
   slow corner under 3 ns, which puts vloc at 1.09 V (typical) and 1.12 V (fast_hot), above the
   plan's 1.08 V. Open: trim step and range cannot both be met over this spread.

Dummy sink
   The first dummy drew 13 uA against 57 uA of running ring and detector current, a 66 mV vloc
   step. Sized at typical it leaves under 2 mV, but the ring current follows its frequency and
   the dummy follows the bias current, so the step is +18 mV at slow_cold and -18 mV at
   fast_hot (supply bench). Open: a dummy that tracks frequency.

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

Unit device outside the model
   An nfet of L=28 um found no model bin. Fix: two L=14 um devices in series.

Supply
------

Follower body effect
   With the body at vss the follower gave vloc of 0.87 V at typical. Fix: the follower sits in
   an isolated p-well tied to vloc, which the layout must give a deep n-well.

Detector
--------

The detector is judged on the fast ring's own clock by the detector bench: a core run gives one
cycle of that clock, the running vloc and one edge of the slow taps, and a lone detector is run
on them. Figures below are from that bench on the schematic, ``signoff sim signoff/cuyver.toml
detector --corner CORNER --samples 0``, unless another run is named. One run of the bench, a
core run and about 35 short detector runs, takes about 1.5 CPU minutes.

Detector stuck at "lags" at slow_cold
   Every conversion at slow_cold and fast_hot overflowed, even at 0.2 ns. The ring's clock
   (fdtap) is nearly a triangle, about 0.8 ns from rail to rail, and is low for only 0.7 to
   0.8 ns. Its own low phase gated the precharge pfets, which turn on fully only near the
   bottom of the ramp, so the node that won the last decision stayed near 0.78 V and the latch
   kept deciding "lags". On the detector bench the first circuit needed 1.88 and 1.58 times
   half the shorter phase to precharge at typical and fast_hot. Fix: the latch evaluates only
   in a pulse from the clock's rise until a signal (stop) falls three gates later, and stop
   precharges the latch through its own pfets while the clock is still high; two small
   keepers hold the outputs while the clock is low. Precharge now takes 0.09, 0 and 0.61 of
   half the shorter phase at typical, slow_cold and fast_hot, and every conversion at
   slow_cold and fast_hot converts.

Clock buffer too slow
   Squaring the ring's clock with lvt inverters before the latch delayed the latch's clock by
   0.31 ns (two inverters) to 0.45 ns (four) at typical, because near mid-swing on a 1.06 V
   vloc both devices are in weak inversion. With two, the precharge began 0.4 ns after the
   clock's fall, past half the shorter phase (0.37 ns). With four, the decision took 1.17 times
   half the period. Fix: the tail stays on the ring's clock, and only the pulse and its
   precharge come from gates.

Static inputs at the tap crossing
   With both inputs held near the taps' crossing, the lvt nfet input pair conducts 0.6 uA/um at
   typical and 0.06 uA/um at slow_cold (0.54 V on the gate), so 10 mV decisions did not resolve
   within a period at any corner. The slow taps never rest there; they cross at 4 to 9 mV/ps.
   The bench therefore drives the measured tap edge, placed so that the difference at the
   clock's vloc/2 crossing is 10, 50 or 200 mV. Decision now takes 0.80, 0.69 and 0.77 of half
   the period at typical, slow_cold and fast_hot.

Bench read the taps on the wrong edge
   The slow taps cross at 0.07 to 0.21 V on the edge on which tap falls, because tapb follows
   one buffer later, and near 0.94 V on the other. The clock rises as tap falls, so the
   detector reads only the low crossing. The bench used to take whichever edge swung further,
   and at slow_cold that was the 0.94 V edge, so its slow_cold figures judged a crossing that
   the detector never sees. Fix: the bench takes only the edge on which tap falls and mirrors
   it for the other sign. With the current-steering ring the detector bench at slow_cold gave
   precharge 0.80, decision 0.93, an aperture of 337 ps and 2.8 mV before the fix, and
   precharge 0.80, decision 1.03, an aperture of 422 ps and 29.6 mV after it. The nfet input
   pair is off at a 0.07 V crossing, so the decision misses its row there. Open.

Detector charge per cycle
   The pulse, its stop driver and the precharge pfets on stop raise the detector's charge from
   vloc from about 33 fC to about 76 fC a cycle (lone detector at typical). With the detector
   and its dummy, vloc runs 15 mV lower at typical (1.076 V) and 20 mV lower at fast_hot
   (1.099 V), and the fast ring's period rises from 1.85 to 1.90 ns at typical. The dummy
   sinks are sized for the first detector, so the vloc step at ring start is now -10.4 mV at
   typical (supply bench). Open: the plan's charge budget of 0.25 pC a cycle for both rings and
   their loads, and the dummy sinks.

Smaller stop driver
   Halving the stop driver (nfet 1 um, pfet 2 um), the foot (3 um) and the drain precharge
   (0.6 um) cut the lone detector's charge from about 76 to 60 fC a cycle and the vloc step to
   -6.4 mV at typical, and the detector bench still met precharge and decision at every
   corner (0.81, 0.70 and 0.78 of half the period). In the conversion bench, though, every
   conversion at slow_cold overflowed, fast_hot gave 3.57 LSB (codes 18, 33, 51) and typical
   2.28 LSB (18, 34, 56). The sizes were taken back. The converter's codes move with small
   changes of the detector, which the detector bench does not show. Open.

Input offset
   The offset is half the difference of two bisected flip points (a rising and a falling tap
   edge), times the taps' slope at their crossing. A symmetric latch gives zero, but the
   nominal detector reads 9.3 mV at typical and 5.6 mV at fast_hot, because one side of the set
   and reset latch carries the clear device and the level-up takes its output from one side.
   The mismatch spread is set by the small latch devices. Open, see the detector_offset
   attempts.

Aperture and conversion offset
   The detector reads the taps 300, 287 and 209 ps after its clock crosses vloc/2 at typical,
   slow_cold and fast_hot, because the tail only turns on near 0.8 V on the clock's slow ramp.
   In the conversion bench the codes at 0.2 ns are 17, 24 and 17 (offsets of 6.8, 13.6 and
   6.8 LSB). The range bench gives a zero-interval code of 8 at typical and 14 at slow_cold,
   and at fast_hot a zero interval never arms and overflows. With 14 LSB of offset, 1.05 ns
   overflows at slow_cold, and it also overflows at fast_hot (range bench, schematic). Open:
   the plan's 2 to 4 LSB.

Conversion error at typical
   With the pulsed detector the conversion bench gives codes 17, 33 and 56 at typical for 0.2,
   0.5 and 0.9 ns (code_error_lsb 3.41, against 1.16 with the first detector), while slow_cold
   (24, 39, 61) and fast_hot (17, 33, 52) meet the row at 0.63 and 0.76 LSB. The 0.9 ns code
   reads three fast cycles late at typical only. The vloc step at ring start grew from 4.5 to
   -10.4 mV at typical with this detector, which is a likely cause but has not been shown.
   Open.

Detector on the current-steering ring
   With the current-steering ring and the pulsed detector, the detector bench at typical gave
   precharge 0.93, decision 0.74, an aperture of 329 ps and 8.7 mV without mismatch. Nine
   mismatch samples gave -41.4, -40.4, -13.7, 3.0, 5.3, 14.1, 15.7, 23.7 and 26.4 mV (sigma
   25.7 mV, five outside 15 mV), and the tenth stopped on a time step too small at the clear's
   edge. At fast_hot the clock is high for 17% of its 2.42 ns period and the latch did not
   precharge within a low phase (10.1 times half the shorter phase), with an aperture of 111 ps
   and 31.4 mV without mismatch. Open.

Stop-path offset with the current-steering ring
   The conversion bench (``signoff sim signoff/cuyver.toml conversion --corner CORNER``,
   schematic) overflowed at every corner with the pulsed detector. The codes at
   0.2 ns were 45, 56 and 38 at typical, slow_cold and fast_hot (offsets of 34.5, 46.2 and
   27.6 LSB at LSBs of 19.0, 20.4 and 19.2 ps), and only fast_hot converted 0.5 ns (code 54).
   The range bench at typical gave a zero-interval code of 25 (``signoff sim
   signoff/cuyver.toml range --corner typical``, schematic), against 2 to 4, and 0.95 ns
   overflowed. With both rings started together in the detector bench's core run, the
   detector clock crosses vloc/2 112, 85 and 155 ps after the slow taps cross at typical,
   slow_cold and fast_hot, and the detector reads 329, 422 and 111 ps after that. At typical
   the two make 441 ps, or 23 LSB of the 25. Open.

PMOS input pair
   A latch turned over to a pfet_01v8_lvt input pair, which is in strong inversion at the
   taps' low crossing, read 3.7 mV without mismatch at typical but took 1.47 times half the
   period to decide and missed precharge at every corner. Four lvt pfets in series from a
   1.0 V vloc to each output pass too little current. It was taken back, see
   doc/attempts/detector_offset_4.md.

Input-side keepers on the clock
   At fast_hot the current-steering ring's clock is high for less than the evaluation pulse, so
   stop barely falls and dp and dn are not precharged. Two pfets of W 1 um on the clock, added
   to precharge them through the low phase, loaded the clock so that its high phase fell to 13%
   of the period at fast_hot, where every decision then failed, and precharge rose to 1.06 at
   typical. They were taken out. Open.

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

Layout
------

.. figure:: cuyver_core_layout.png

   cuyver_core as drawn by ``make layout`` and pictured by ``layout/plot.py`` (drawn layout,
   implants and markers hidden), 198 by 168 um.

``layout/core.py`` reads cuyver_core and the blocks it includes, flattens them and draws every
device with klayout.db shapes. Devices stand in rows, nfets in a lower band and pfets in an
n-well band above, each terminal rising on its own met1 strap to its net's met2 track in the
channel above the row. Nets whose spans do not overlap share a track. A net in more than one
row, a port or a net of the caps gets a met3 column, the slow ring's nets on the left and the
fast ring's at the same rank on the right. The ten MIM caps lie over the top rows, centred, on
one vss bottom plate, their top plates joined in met4. The starving devices and bias diodes of
both rings form ABBA rows, and the DAC units of both DACs alternate ABBA along shared
diffusions. Each ring's inverters sit in one tight group. Where a row holds both rings, both
DACs or both level-up pairs, the fast half is the mirror image of the slow half, and the dummy
detector is the mirror image of the detector in the row below it. A slow net and its fast twin
share a track, so the two rings get the same wire. The follower is in a deep n-well with an
n-well ring on vdd and a p-well tie on vloc. Every port is labelled at the top of its met3
column.

The drawn core is checked by ``signoff run signoff/core.toml`` and simulated there on its
capacitance extraction. The benches of ``signoff/cuyver.toml`` still simulate the schematic.

Height of one track a net
   The first routing gave each net its own met3 track at 0.7 um pitch in every row and put
   the caps in rows of their own, which drew the core 206 by 411 um against 200 by 200 um.
   Fix: met1 straps, met2 tracks at 0.45 um shared by nets that do not overlap, met3 columns
   at both sides, the caps over the rows, and the DAC units on shared diffusions.

Latch-up distance
   Magic found 104 p-diffusions and 5 n-diffusions more than 15 um from a tap, along the
   chained DAC units and in the 21 um dummy sinks. Fix: strips end at 12 um, a tap goes before
   any strip that would reach past 10 um from the last one, and each run of devices ends on a
   tap.

Cap lanes crossing
   LVS found the follower gate merged with vloc: the met4 lane of vloc ran over the stubs that
   join the gate filter's top plates to their lane. Fix: along each row of caps the net whose
   plates end first takes the lane nearest the plates.

Ideal wire loads
   LVS refuses the schematic while it holds the estimated wire loads (cw1 to cw10 of the core,
   cw1 to cw4 of the ring), since no layout can draw an ideal capacitor. With them taken out
   of a copy of the netlists the drawn core matches. Open: the loads leave the netlists once
   the benches simulate the extracted core.

Rings slowed by their wiring
   The first layout put all nfets of both rings' inverters in one run and all pfets in the
   next, so each stage node ran about 50 um along the channel beside the other ring's nodes.
   The extraction
   gave the stage nodes 20 to 36 fF, 7.5 fF from the slow s0 to the fast s2 and 8 fF between
   clk_slow and clk_fast, and both periods rose from about 1.85 ns to over 3.8 ns. On the
   schematic, 20, 20 and 30 fF on the slow ring's s0, s1 and s2 gave 5.94 ns against 1.87 ns,
   while 50 fF on each of its starved source nodes gave 1.82 ns, so only the stage outputs
   matter. Fix: each ring's inverters in one group with the stage outputs on the nearest
   tracks, and the two rings' column nets on opposite sides. Open: the stage nodes still
   carry 8 to 13 fF and the rings run near 3.9 ns (table below), so the rings must be sized
   for that load.

   Extracted core (``signoff extract signoff/core.toml cuyver_core``) against the schematic,
   typical, trim code 16, periods over 12 cycles of a plain deck, and the supply bench
   (``signoff sim signoff/core.toml supply --corner typical``):

   ========================  ==========  =========
   Figure                    schematic   extracted
   ========================  ==========  =========
   Tslow, ns                 1.874       3.889
   Tfast, ns                 1.823       3.860
   Tslow minus Tfast, ps     51          29
   Wire on s0, s1, s2, fF    none        8.0, 9.5, 13.3
   Wire on taps, fF          2 to 3      49 to 64
   vloc running, V           1.091       1.079
   vloc step, mV             4.5         -9.0
   ========================  ==========  =========

   On the extracted core the supply row reads 1.052 V at slow_cold and 1.102 V at fast_hot,
   where the step is +12.2 and -37.9 mV. The period difference falls although both periods
   double, so the bias current sets a smaller share of the period than on the schematic. The
   lsb bench stops on the extracted core
   (``signoff sim`` with a configuration that gives cuyver_core its layout): its period
   window of 107 ns holds no 28 cycles at 3.9 ns.

Wiring unequal between the rings
   With each ring's inverters grouped but the fast group only reversed, not mirrored, the
   stage nodes differed by up to 1.6 fF between the rings and the taps by up to 6 fF, and
   Tslow minus Tfast at trim code 16 was 104 ps against 51 ps on the schematic. The track
   packing and the cap plate, which then covered the slow side only, were not symmetric either.
   Fix: the fast half of a shared row is drawn as the mirror image of the slow half, the dummy
   detector as the mirror image of the detector, twin nets share a track, and the cap plate is
   centred. The stage nodes now match to 0.1 fF and the taps to 1.3 to 2.3 fF.

CPU time of the extraction
   Magic's extraction of the core takes 2.6 s of CPU time and writes about 1,250 capacitors.
   A 160 ns run of both rings took 11.5 s of CPU time on the extracted core against 10.6 s on
   the schematic. The supply bench took 10.4 s on the extracted core with the extraction in it
   (``signoff sim signoff/core.toml supply``) against 7.9 s on the schematic.
