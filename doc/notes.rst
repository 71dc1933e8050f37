Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures come from ngspice runs of the schematic at the corner named; "open" marks a failure
that still stands and has its row in ``signoff/pending``.

Budgets
-------

Every attempt on the ring, the DACs and the detector is compared with these three tables.

Current
   The plan allows 250 uA on average at typical, at 2 MS/s with 0.5 ns intervals, so the rings
   run about 14% of the time. The consumers of the core, measured stopped and running
   (``signoff sim signoff/cuyver.toml currents --corner typical --schematic``, the table in
   Current of each consumer below), against that budget:

   ====================================  =======  =======  =======  ========
   Consumer                              stopped  running  average  budget
   ====================================  =======  =======  =======  ========
   rings with sinks, clocks, level-ups   193      231      198      120
   taps, detectors and vloc_det's bleed  39       144      54       30
   bias and trim                         46       30       43       45
   whole core                            278      405      295      195
   ====================================  =======  =======  =======  ========

   Currents in uA. The receivers (10 uA) and the controller (30 uA) are outside the core.

Matching
   The untrimmed period difference of the two rings and the first-read skew, contributor by
   contributor, from the kit's threshold mismatch (vth0_slope of the models: A_VT of 5.5 mV um
   for nfet_01v8_lvt and 13.9 mV um for pfet_01v8_lvt) and the gm/Id of each device in the
   running core at typical (``signoff sim benches/budgets.toml matching --corner typical``). A
   current term moves one ring's period by S gm/Id sigma(Vt), with S = 0.96 at typical (ring
   bench). The landed column is the circuit before the ring, the DACs and the detectors' supply
   were rebuilt (the same bench on it, and the review's figures).

   =====================================  ==============  ==========  ==========  ========
   Contributor, one ring's period         rebuilt sizes   landed      rebuilt     budget
   =====================================  ==============  ==========  ==========  ========
   DAC base, 20 stacks                    2.4/20 twice    1.11%       0.17%       0.3%
   ring bias diode                        11.2/8          0.42%       0.43%       0.3%
   stage sources, three                   14/8            0.21%       0.21%       0.3%
   source-node charge, three stages       0.8/0.18, 3/.15 1.4%        0.5%        0.3%
   pull-up switching points, three        4.5/0.35        1.57%       1.28%       trimmed
   one ring in all                                        2.4%        1.5%
   difference of the two rings                            3.4%        2.1%        coarse
   =====================================  ==============  ==========  ==========  ========

   The source-node term is C_c sigma(VGS_steer - VGS_switch)/I a stage, with C_c about 10 fF
   landed (8 fF of wire) and about 4.5 fF rebuilt (2 fF of wire and the junctions), sigma of the
   VGS difference 18.2 and 16.5 mV, and about 11 uA. The switching-point term is
   sigma(Vt)/(sqrt(3) dV) with a 0.5 V swing. The landed difference, 3.4% (70 ps at 2.07 ns),
   agrees with the 55 to 82 ps sigma of the review's samples. The rebuilt difference, 2.1%
   (48 ps at 2.27 ns), is covered by the coarse code, whose steps with the fine code reach about
   -19% to +15% of the ring current, more than 4 sigma of T each way at S of 0.7 or more.

   =====================================  ==========  ==========  ========
   Contributor, first-read skew           landed      rebuilt     budget
   =====================================  ==========  ==========  ========
   receivers, each                        2 ps        2 ps        2 ps
   each ring, launch to first tap/clock   33 ps       2.5 ps      4 ps
   detector offset over the taps' slope   4.1 ps      4.6 ps      2 ps
   in all                                 47 ps       6.5 ps      7 ps
   measured skew sigma                    138.6 ps    15.1 ps     10 ps
   =====================================  ==========  ==========  ========

   The landed launch passed three starved falls at ring current, each off by at least 15 ps
   (F1 of the review). The rebuilt launch passes about six unstarved gates, each near 1 ps of
   sigma. The detector offset has a sigma of about 20 mV (ten samples, detector bench) on taps
   of 4.4 mV/ps. The measured sigma (``signoff sim signoff/cuyver.toml skew --corner typical
   --samples 20``) is more than twice the sum, so a contributor is missing from the table; it
   is open with the skew_sigma row.

Wire at slow_cold
   The wire bench adds 2 fF to every stage node, then to every source node, of both rings at
   mid code (``signoff sim benches/budgets.toml wire --corner slow_cold``, on top of the
   netlist's own estimates of 2.5 fF a stage node and 2 fF a source node):

   ============  ======================  ==================  ===================
   Node          Tfast per fF, 3 nodes   allowed at 2.9 ns    allowed at 3 ns
   ============  ======================  ==================  ===================
   stage         125 ps                  2.1 fF              2.9 fF
   source        -2.8 ps                 by matching, 2 fF   by matching, 2 fF
   ============  ======================  ==================  ===================

   These figures are of the rings before the sense moved onto ks and the stage sources to 14/8,
   and the bench was not rerun on them. Tfast was 2.949 ns at slow_cold with the estimates, so
   the stage nodes had no margin left under the plan's 2.9 ns and 0.4 fF under the 3 ns row.
   The source nodes barely move the period, and their wire is limited by the source-node charge
   term above instead. The twin
   nets of the two rings moved Tslow - Tfast by 0.95 ps per fF on the stage nodes.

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
   the controller only arms on a "lags" reading, so conversions are unaffected. Fixed by the
   unstarved launch and the taps from s1 (see Starved edges before the first read): the slow
   tap now stays low until s1 falls, a starved fall after s2 and s0 have switched, and the skew
   bench judges the first reading.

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

Dummy sink kicked the ring bias
   Within one conversion the difference of the periods fell from about 25 to 17 ps and both
   periods fell from 2.42 to 2.15 ns over 150 ns, still settling. The switch of the dummy sink
   cut the sink's drain from vloc when the ring started, the w=27 l=8 sink fell out of
   saturation, and the gate charge that it took pulled the ring's bias diode down by 22 mV.
   That node carries about 6 pF of gate and settles over some 100 ns. The trim search measures the
   periods in the first 60 ns, so the LSB that it found was not the one that a long interval saw,
   and 0.9 ns overflowed at typical. A second switch that steered the sink current to vdd while
   the ring ran held the periods within 1% from the first cycle (own decks of the core alone at
   typical), but drew the sink current all the time, and the power at typical rose to 0.662 mW
   (``signoff sim signoff/cuyver.toml power --corner typical``). Fix: the sink is a short lvt
   device (w=0.5 l=0.5) with its gate on vloc, off the bias diode, cut while the ring runs. Its
   current follows vloc and the thresholds as the ring's switching current does, and each ring's
   vloc step is -0.3, -4.2 and +3.1 mV at typical, slow_cold and fast_hot (supply bench).

Starving sources kicked the ring bias
   With the sink steered, ibias still rose 3.7 mV at each start and settled over about 100 ns,
   and both periods grew 2% through a conversion, the slow one a little more, so the difference
   grew from 21.3 to 23.4 ps. With ibias forced by an ideal source the periods held, and an ideal
   current into the diode changed nothing, so the kick came from the ring itself. The starving
   sources run at about 0.3 V of overdrive with their drains near 0.2 V, at the edge of triode;
   running, their drains sit higher on average and their gates give back charge. A smaller sink
   made the kick larger and the settling no faster. Fix: a w=4 l=8 device on ibias whose drain is
   the enable's inverse goes from saturation into triode as the ring starts and takes that charge
   back. ibias then held within 1 mV and the periods within 0.5% (own decks, typical). The
   charge does not track over the corners. With the unsteered tap-path delay stage, ibias rose
   5.7, 6.6 and 3.1 mV at typical, slow_cold and fast_hot in the first 10 ns with a device of
   w=0.42, 3.2, 4.4 and 0.2 mV with w=2, and 0.3, 1.8 and -3.2 mV with w=4 (own decks of the core
   alone at the trimmed code). w=3.5 holds the worst corner near 2.5 mV.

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

Starved edges before the first read
   The first read passed the starved first fall of s0, the starved fall of s2 and the starved
   delay stages of the tap and clock paths, each off by about 15 ps over mismatch, so the skew
   sigma was 138.6 ps and 5 of 20 samples never flipped. Fix: s0 first falls through an
   unstarved nfet pair gated by en and by enl, en through three inverters on vloc, which falls
   about 0.22 ns after en at typical (0.30 ns at slow_cold), while s0 must not rise again before
   about 0.75 ns. The taps and the detector clock come from s1, whose first edge is the
   unstarved rise that follows, through unstarved gates only: a sense inverter, then two gates
   to tap (tapb one more) and two to dtap. The delay stages are gone. The skew bench now judges
   the first reading, read from hit at the fast clock's second fall. Open: the skew sigma is
   15.1 ps over 20 samples (``signoff sim signoff/cuyver.toml skew --corner typical --samples 20
   -j 2``, every sample flipping, -94.2 to -42.3 ps), against 10 ps.

Stop-path offset from the tap crossing
   With the clock and the taps two gates each from the sense inverter, the clock's edge against
   the crossing of tap and tapb, with the detector's aperture, makes the offset. The nominal
   flip interval (skew bench, ``--samples 0``) is:

   ==========  ===========
   Corner      skew_ps
   ==========  ===========
   typical     -59.0
   slow_cold   -111.8
   fast_hot    -37.1
   ==========  ===========

   At typical the zero-interval code is 2, and 0.95 and 1.05 ns convert (51 and 57) while 1.4
   ns, STOP alone and the alias interval overflow (``signoff sim signoff/cuyver.toml range
   --corner typical``, trim code 32, LSB 19.95 ps). Open: the offset follows gate speed, 37 to
   112 ps against 40 to 80 ps, and the range bench was not run at slow_cold or fast_hot.

Sensitivity above 1 at fast_hot
   vst was 20 kohm under vloc with half the ring current through it, so vst fell as the current
   rose, the switches took the current earlier in each input's rise, and S reached 1.40 at
   fast_hot. A drop from a divider alone (an ideal fraction of vloc in own decks of the ring)
   gave S of 0.71 to 0.77 at typical and fast_hot but 0.48 at slow_cold. Fix: 20 kohm from vloc
   into a 475 kohm leg to ground, with 0.31 of the ring current mirrored through the 20 kohm.
   The steering device is w=0.8 l=0.18, the pull-ups w=4.5, and the stage sources w=10 l=8, 5:4
   on the 8/8 diode (since widened to 14/8 on 11.2/8, below), so that the period meets its
   budget with the wire below. The ring bench gave:

   ==========  =====  ==========  ============  ==============
   Corner      S      Tfast (ns)  clock high    core current
   ==========  =====  ==========  ============  ==============
   typical     0.836  2.20        0.42          390 uA
   slow_cold   0.641  2.78        0.44          291 uA
   fast_hot    0.730  1.74        0.20          533 uA
   ==========  =====  ==========  ============  ==============

   (``signoff sim signoff/cuyver.toml ring --corner CORNER``, schematic; the same bench gave
   398, 297 and 478 uA for the ring before the rebuild.) Open: S at slow_cold. There the lvt
   nfets need about 0.8 V of VGS at the ring current, each source drain sits near 0.12 V in
   triode, and the pull-ups have little overdrive on a 0.99 V vloc, so about 0.95 ns of the
   period does not follow the current. A longer steering device (w=1 l=0.3) gave S of 0.754 but
   3.07 ns at slow_cold (attempt 6). At typical the trim bench gives a largest step of 2.69 ps,
   a range of 65.9 ps and Tfast of 2.20 ns (``signoff sim signoff/cuyver.toml trim --corner
   typical``); it was not run at the other corners.

Detector clock high for 10% of the period
   With an nfet of 0.84 um in the inverter on s1 the detector clock was high for 10% of the
   period at fast_hot, where s1 swings only from about 0.55 V to vloc. Fix: a 0.6 um nfet, which
   raises the trip point, gives 20% (ring bench, fast_hot). The sense inverter then conducts
   through much of the cycle at fast_hot, and the core current there rose from 412 to 533 uA.
   That inverter stopped both rings at fast_hot with iref at 10 uA and gave way to the sense on
   ks (see Clocks stopped at fast_hot with iref at its stated current).

Wire on the stage and source nodes
   Each stage node carries 2.5 fF and each source node 2 fF of estimated wire, the plan's limits
   for the drawn clusters. With them and the old sizes the fast ring ran at 2.70 ns at typical
   (own decks of the ring alone with ideal supplies), so the sources were raised to 5:4 as above.

Matching of the rebuilt ring
   Estimated as in the table above. The bias diode was kept at 8/8 (0.42% of T) against 0.3%,
   because diodes and sources at l=12 lowered S to 0.60 to 0.66 at slow_cold and fast_hot in own
   decks, and the sources at 10/8 gave about 0.17%. Both are now 1.4 times as wide, for the
   sources' headroom at slow_cold, and give 0.43% and 0.21%. The source-node term, with about 6 fF on each source
   node and the 0.8/0.18 steering and 3/0.15 switch devices (sigma of the VGS difference near
   16 mV), is about 6 ps a stage, 0.45% of T. Open: both are over the 0.3% budget, and no
   mismatch run of the periods was made on this ring.

Clocks stopped at fast_hot with iref at its stated current
   Every bench had fed iref as 10 uA with 1 Mohm beside it from vdd, 11.1 to 11.3 uA into the
   diode, while the datasheet states 10 uA into the diode. The clock gaps bench (receivers and
   core as in the top level, controller input cells on the clocks, trim 0 and trim_fast 0,
   ``signoff sim signoff/cuyver.toml gaps --corner CORNER``) showed both clocks giving one
   rising edge and then none for 110 ns at fast_hot with 10 uA (31.75 periods), and likewise at
   ff 85 C 1.71 V, at ff 85 C 1.98 V with passives high and at fast_hot with vref at 1.65 V
   (``make crossings``, build/crossings/gaps.log); vref at 1.55 V, typical and slow_cold ran.
   At slow_cold the fast ring ran at 3.13 ns at trim 36 and trim_fast 4, over the 3 ns row.

   Cause: the stage nodes fall only to the level of the stages' source nodes (about 0.31 V at
   fast_hot, 0.20 V at typical, 0.11 V at slow_cold), and at fast_hot with the lowest codes s1
   swung roughly as a sine from 0.61 to 1.07 V on a 1.11 V vloc. The inverter on s1, its nfet on
   vss, was ratioed to trip near the ring pfet's threshold and still conducted at the bottom of
   that swing; its output reached 0.65 V and the taps, the detector clock and the level-up never
   switched. Fix: the sense nfet's source sits on ks, held at the stages' source level by a
   copy of the steering device at the stages' current density, a sink from the ring's bias and
   about 70 fF of MIM. Between ks and vloc a 1.5 um pfet and a 1.5 um nfet trip near the middle
   of the swing at every corner (own operating-point sweeps with ks and vloc as they run: 0.84,
   0.74 and 0.64 V at fast_hot, typical and slow_cold, against centres of 0.78, 0.67 and 0.58 V
   of the slow ring's s1 at trim 0 in the gaps deck). The sense drives one
   small inverter, and a second restores the drive for the taps, the detector clock and the
   level-up, because the charge that the sense node drops into ks each cycle must stay under
   the sink: with a sink of 2.5 uA ks ran up and the rings stopped at every corner. In own runs
   of the gaps deck an nfet of 0.75 to 3 um and a pfet of 1 to 2 um ran at every corner and
   crossing, while a 0.5 um nfet, and a 2.5 um pfet with a 2 um nfet, stopped a ring at fast_hot
   or at ff 85 C with passives high.

   With that sense and iref at 10 uA the ring bench gave Tfast of 3.13 ns and S of 0.76 at
   slow_cold. A reference mirror 14% higher (2/7 in place of 1/4) gave 2.85 ns, but S fell to
   0.65 at slow_cold and 0.67 at fast_hot. There the stage sources (w=10 l=8) sat under vdsat,
   their drains near 0.13 V against a vdsat of 0.21 V, and gave 22% less than the mirror ratio,
   so part of the period followed the source drains and not the current. Sources, diode and the
   other devices on ibias twice as wide gave 2.82 ns and S of 0.81, but the first cycles after a
   start settled slower, and the supply bench's delay change at the deciding read reached
   3.2 ps at slow_cold, also with a charge-balance device three times as large. At 1.4 times
   (sources 14/8 on an 11.2/8 diode, the trim block unchanged) the ring bench gives:

   ==========  =====  ==========  ==============
   Corner      S      Tfast (ns)  core current
   ==========  =====  ==========  ==============
   typical     0.955  2.39        396 uA
   slow_cold   0.784  2.95        302 uA
   fast_hot    0.803  1.84        546 uA
   ==========  =====  ==========  ==============

   and the supply bench a delay change of 1.4 ps at slow_cold. The clock gaps are 1.01, 1.00
   and 1.09 periods at typical, slow_cold and fast_hot, 1.09 at ff 85 C 1.71 V, 1.07 at ff 85 C
   1.98 V with passives high, and 1.02 and 1.12 at fast_hot with vref at 1.55 and 1.65 V
   (``make crossings``).

   The first whole run of that netlist then missed two rows that the rings before it met. The
   charge-balance device on each ring's bias had been scaled with the sources to 6.2 um, and
   Tslow - Tfast fell by 7% over the first 150 ns of a conversion at typical, so the conversion
   error there reached 1.81 LSB. Swept from 0.42 to 15 um, 4.4 um, its old width, held the
   difference within 3%, and it stays there (doc/attempts/conversion_4.md). The trim carries
   reached 3.085 ps in one of ten samples, because S*T at typical rose from about 1.9 to
   2.25 ns; the DAC's fine unit was cut to 10/11 and its reference mirror lengthened (Trim DAC,
   Carries after the stage sources were widened). The whole run of ``.ci/run`` on a clean clone
   of commit caf22d6 gives, on the schematic:

   ==========  =====  ==========  ===========  ==========  ===========  ==========
   Corner      S      Tfast (ns)  clock gap    trim code   conversion   trim carry
   ==========  =====  ==========  ===========  ==========  ===========  ==========
   typical     0.949  2.375       1.003        32          1.28 LSB     3.11 ps
   slow_cold   0.770  2.910       1.008        31          1.79 LSB
   fast_hot    0.805  1.845       1.085        27          1.96 LSB
   ==========  =====  ==========  ===========  ==========  ===========  ==========

   (S and Tfast from the ring bench, the trim carry the largest of ten samples.) The trim bench
   gives a fast period of 2.906 ns at slow_cold, the lsb bench a supply change of 1.8, 3.9 and
   2.0% and trimmed LSBs of 19.6, 20.7 and 20.0 ps. Open: the conversion at slow_cold, which was
   met before the repair and turns on one trim code there, the carry in one sample, and the
   fast period, within the 3 ns row but over the plan's 2.9 ns. The skew sigma rose from 28.7
   to 55.2 ps with the sense on ks, and why is not known.

Trim DAC
--------

Non-monotonic weights
   Units of 0.5 to 16 um in one binary series fell in different model bins, so each unit
   carried an extra 40 to 70 nA and code 31 gave more current than code 32. Fix: every weight
   is built from identical units.

LSB followed the supply
   The first DAC mirrored iref through regular pfets, whose threshold is near 1 V. The base
   diode needed 1.56 V of source-gate voltage at 10 uA, so its nmos ran in triode at 1.71 V and
   the ring currents rose 34% from 1.71 to 1.98 V. The LSB changed 69% over the supply range
   and 31% over temperature (lsb bench, typical). Fix: lvt pfets for the diodes, the bases and
   the units. The currents now move 3.5% over the supply range, most of it from the 1 Mohm
   beside iref, and the LSB 1.5%; over temperature it moves 7% (lsb bench, typical).

DAC structure
   Each ring's bias current is a base plus a 6-bit fine DAC and a 3-bit coarse DAC. Every
   current is a count of copies of one of two pmos stacks, each copy its own device:

   ===============  ===========================  ======================  ==================
   Element          Stack (lvt pfet)             Copies                  Current, typical
   ===============  ===========================  ======================  ==================
   base diode       w=2.4, two l=20 in series    6                       2.75 uA
   ring base        same                         20 a ring               9.18 uA
   coarse weight    same                         1, 2, 4                 458 nA a copy
   dac reference    same, into an nmos 4:1       1                       459 nA, 115 nA
   fine diode       w=0.45, two l=20 in series   10                      115 nA
   fine weight      same                         1 to 32                 11.6 nA a copy
   ===============  ===========================  ======================  ==================

   The slow ring takes trim[5:0] with its coarse code held at 4, and the fast ring takes
   trim_fast with its fine code held at 41, so the fast ring carries nine fine units more and
   the nominal LSB is their share of the period. At mid code each ring draws about 11.4 uA.
   The coarse unit is one base stack, 39.5 fine units. Its step is therefore less than the 63
   units that the fine code spans, so every difference between the coarse codes can be trimmed
   with about 23 units to spare. The four steps below and three above the slow ring's coarse
   code, with the fine code, reach -19% to +15% of the ring current, so at least 10% of T each
   way wherever S is at least 0.67. The bias and trim branches draw 37.2 uA from vdd at
   typical, iref and its 1 Mohm included, against 45 uA budgeted.

   An own operating-point deck of cuyver_trim alone, each output into a copy of the ring's 8/8
   bias diode, gave the unit as a share of the ring current and the coarse unit in fine units:

   ==========  ==========  ============  ===============
   Corner      unit        unit share    coarse unit
   ==========  ==========  ============  ===============
   typical     11.61 nA    0.1020%       39.5 units
   slow_cold   11.20 nA    0.1013%       39.8 units
   fast_hot    12.17 nA    0.1027%       39.2 units
   ==========  ==========  ============  ===============

   The fine diode now has eleven units (see Carries after the stage sources were widened), so
   the unit is 10/11 of the figures above, about 43.5 fine units make a coarse unit, and the
   fine code spans about 19 units more than a coarse step.

Carries of weak-inversion units
   The 2 um by 4 um unit ran at about 12 nA in weak inversion (gm/Id near 27/V), and 100 copies
   in an own operating-point deck with the kit's mismatch at typical gave a current sigma of
   6.9% a unit. The 31 to 32 carry, 32 units against 31 others, then has a sigma of about 0.55
   unit. Fix: the unit is two w=0.45, l=20 lvt pfets in series, in strong inversion at 12 nA.
   At w=0.42 the same deck gave 1.43% a unit (one l=20 device 3.2%, three in series 1.25%), so
   the 31 to 32 carry has a sigma of about 0.11 unit, 0.25 ps at typical. The carry bench measures
   the 15 to 16 and 31 to 32 steps in each mismatch sample
   (``signoff sim signoff/cuyver.toml carry --corner typical --samples 10``).

Matching of the DAC's current terms
   The DAC base pfet of 14.3/4 um took 0.82% of one ring's period. The base is now 20 copies of
   the base stack, 48 um of width at l=40 in all, in strong inversion. In an own
   operating-point deck with the kit's mismatch at typical (100 copies of each device), a 24 um
   stack of the same length gave a current sigma of 0.071% at 13.3 uA. Scaled to the base's
   9.2 uA, and with the four coarse copies and the 32 fine units at mid code, the DAC's share
   is about 0.09% of the ring current, so about 0.1% of T with S up to 1.15. The common
   devices (the reference and base diodes, the nmos mirrors and the fine diode) move both rings
   alike and act only on the LSB's gain. This estimate was not checked by a mismatch run of
   the periods.

Carry bench settling
   A first carry bench stepped one run through codes 15, 16, 31 and 32 with 60 ns of settling
   after each change. In a mismatch sample at typical the two halves of each 120-cycle window
   differed by 1.4 to 59 ps, and the steps read 43 and 63 ps. With the code fixed at 15, the slow ring's period over ten
   cycles moved by 8.7 ps in the first 200 cycles after the start, 1.6 ps of it after cycle 70
   (own deck of the core at typical, slow ring alone). Fix: each code is its own run, and its
   window of 60 cycles opens 70 cycles after the start, so the settling left in it is nearly
   the same for every code and cancels in the step. The bench prints the difference between
   the two halves of each window as drift_ps.

Carry steps over mismatch
   The carry bench (``signoff sim signoff/cuyver.toml carry --corner typical --samples 10``,
   schematic) gave:

   ======  ============  ============  ============
   Sample  Tslow at 15   15 to 16      31 to 32
   ======  ============  ============  ============
   1       2.142 ns      2.55 ps       2.38 ps
   2       2.095 ns      2.25 ps       1.71 ps
   3       2.244 ns      2.54 ps       3.01 ps
   4       2.314 ns      3.28 ps       3.00 ps
   5       2.224 ns      2.47 ps       3.09 ps
   6       2.614 ns      4.51 ps       3.47 ps
   7       2.143 ns      2.28 ps       2.56 ps
   8       2.298 ns      2.80 ps       2.97 ps
   9       2.065 ns      1.82 ps       2.18 ps
   10      2.229 ns      2.89 ps       2.96 ps
   ======  ============  ============  ============

   The halves of the windows differed by 0.33 to 0.89 ps. Open: four of ten samples step by more than
   3 ps. The largest steps come with the slowest rings, since the step follows S*T and the
   ring's own mismatch moves Tslow by up to 22% here, so the row is missed through the ring's
   period spread as much as through the carries.

Unit share drifted over the corners
   The first strong-inversion DAC took its reference from iref through an nmos of l=42, and
   its coarse units were wider than the base pfets. At slow_cold the unit fell to 0.079% of the
   ring current against 0.102% at typical. With the reference taken from the base diode through
   a narrower pmos, and with multi-finger stacks for the wide weights, it still ran from
   0.092% at slow_cold to 0.110% at fast_hot, and fine weights of 2 to 32 fingers moved the 31
   to 32 step to 1.38 units at slow_cold and 0.77 at fast_hot. The models shift a device's
   threshold over the corners by an amount that follows its whole width, so a multi-finger
   device does not act as its fingers in parallel there. Fix: every current is a count of
   separate copies of one stack, and the fine reference is one base stack divided by an nmos
   mirror of four identical devices to one.

Ring currents followed the corners
   With the base branch's nmos at 0.46 um against a 2 um reference diode, the ring current at
   mid code was 10.1, 11.9 and 13.8 uA at slow_cold, typical and fast_hot (own operating-point
   deck), and the trim bench at fast_hot gave a fast period of 1.65 ns against 2.00 ns on the
   ring bench before. Fix: the reference diode is four copies of a 1 um by 2 um nmos and the
   base branch one copy, so the ring current is 11.06, 11.38 and 11.85 uA.

Coarse switches in triode at slow_cold
   Regular nmos switches of 0.42 by 0.15 um, with their source on the ring's diode at 0.74 V,
   dropped 0.67 V under the coarse weight of four at slow_cold, so the coarse stacks ran in
   triode and the coarse step fell by 15%. Fix: lvt nmos switches, 1 um wide under the coarse
   weights.

No operating point at slow_cold
   Two nfet_01v8 of w=0.42, l=20 in series as the fine reference gave no operating point at
   slow_cold (the operating point and its gmin and source stepping failed). Fix: the
   reference is mirrored from the base diode by l=8 devices.

Trim step and range over the corners
   The trim step follows S*T, and the unit is 0.102% of the ring current at every corner. S and
   Tfast from the ring bench (``signoff sim signoff/cuyver.toml ring --corner CORNER``, before
   this DAC) are 1.012 and 2.075 ns at typical, 0.670 and 2.419 ns at slow_cold and 1.387 and
   2.004 ns at fast_hot, so S*T spreads 1.71 to 1 against the 1.58 at which a 6-bit DAC meets
   both rows. The unit is sized for the middle of that window. The trim bench
   (``signoff sim signoff/cuyver.toml trim --corner CORNER``, schematic) gave:

   ==========  ==========================  =============  ==========  ============
   Corner      netlist                     largest step   range       fast period
   ==========  ==========================  =============  ==========  ============
   typical     base nmos 0.46 um (6117fab) 2.55 ps        62.95 ps    2.05 ns
   fast_hot    base nmos 0.46 um (6117fab) 2.36 ps        52.84 ps    1.65 ns
   slow_cold   not run                     not run        not run     not run
   ==========  ==========================  =============  ==========  ============

   At typical the 15 to 16 and 31 to 32 steps were 2.37 and 2.27 ps. Each trim sweep cost about
   15 CPU minutes on a loaded machine. Open: the range at fast_hot came from a ring current 16%
   above typical there, which the copies of the reference device removed, and no sweep has run
   on the final netlist, at slow_cold none at all. With S*T spread 1.71 to 1 one of
   the two rows is missed at slow_cold or fast_hot until the ring's S*T spread falls.

Carries after the stage sources were widened
   With the ring's stage sources at 14/8 (Ring, Clocks stopped at fast_hot with iref at its
   stated current) S*T at typical rose from about 1.9 to 2.25 ns, and in the whole run of the
   repaired rings the carry bench gave 3.085 ps in one sample of ten. The reference mirror's
   nmos (w=1 l=2) set every current of both rings, and over ten samples the slow ring's period
   at code 15 spread by 5.1% (sigma); at w=4 l=8 it spreads by 3.3%. The fine diode got an
   eleventh unit, so the unit is 10/11 as large, and cuyver.trim's nominal slopes follow
   (UNIT_FRACTION 0.00093, 44 fine units a coarse step). The trim bench on that netlist
   (whole run of ``.ci/run`` on a clean clone of commit caf22d6, schematic) gives a largest step
   of 2.52, 2.41 and 1.96 ps and a range of 65.4, 62.8 and 43.2 ps at typical, slow_cold and
   fast_hot. Open: the carry bench still gives 3.11 ps in one sample of ten, and fine units
   twice as wide left that sample at 3.14 ps (doc/attempts/trim_carry_2.md); twelve diode units
   would cost the range at slow_cold.

Ring currents slow to start
   vpb, the gate node of every pfet stack in both DACs, some 50 pF of gate, rises with vdd at
   power-up and is pulled down only by the base branch's 2.8 uA, so for the first microseconds
   the rings get almost no current: a START then gives no ring edge, and a trim then reads
   periods that are still moving. Not changed; the specification sets no wake-up time. The
   start-up bench (cuyver/bench_startup.py) measures the wait until both ring bias currents are
   within 1% of their settled values at each corner, and the project row startup_wait holds it
   under the 60 us that the datasheet's operating conditions give.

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

Rings pulled by a shared vloc
   The Vernier difference of the periods changed with the phase between the rings. With both
   rings on one follower, the slow and fast rings started 0.9 ns apart gave a difference of
   13.2 ps at trim code 34, and started together 15.8 ps (own decks of the core alone at typical,
   over cycles 4 to 28). Each ring's edges draw charge from vloc, about 4 mVpp of ripple on the
   10 pF, and the other ring's delay follows vloc. With a separate ideal supply for each ring
   both cases gave 14.4 to 14.8 ps. Fix: one follower for each ring, each with its own gate
   filter and decoupling. The bleed sink that the trim block provided was never connected to
   vloc and is gone; the steering devices and the dummy sink load each follower while its ring
   stops.

Detector charge on the rings' supplies
   With a follower for each ring, the difference at fast_hot was still about 24 ps while the fast
   ring lagged, as in a conversion, and about 20 ps once it led, as in the trim search, which
   starts both rings together (own decks of the core alone, trim code 34). The conversion at
   fast_hot gave codes 12, 24 and 41 (code error 7.2 LSB). Each detector drew 26 uA at typical
   and 34 uA at fast_hot, 2 uA more or less with its decision and with where the other ring's
   tap edge fell in its evaluation, and it drew it from the supply of the ring that clocked it.
   Its kickback on the other ring's taps was drawn through that ring's tap drivers. With the
   detectors on an ideal supply of their own the two cases agreed. Fix: a third follower for the
   detectors, the rings' tap drivers on it as well, and a dummy sink for it, cut by each ring's
   enable (spice/cuyver_sink.sp). At typical the two cases then gave 21.5 and 21.3 ps. The
   detectors' supply steps by -2.0, 0.0 and +0.9 mV at the three corners.

Delay stage drew current while stopped
   The tap-path delay stage was steered like a ring stage, so its four sources drew current from
   the ring's supply whether the ring ran or not: 22 uA a ring at typical, 9 at slow_cold and 33
   at fast_hot. Its 0.5 um steering device could not pass the sources' 43 uA and held their drain
   near 0.07 V, in triode. Fix: the stage has no steering device, so it draws about 2 uA while
   its ring runs and nothing while it is stopped, about 41 uA less for the two rings at typical
   (ring bench, core current). Its input nfet went from 2 um to 0.64 um. The tap still comes
   45 ps earlier at typical, 24 ps later at slow_cold and 82 ps earlier at fast_hot (sense output
   to falling tap, fast ring, tenth cycle, in a core deck that starts both rings as the supply
   bench does, schematic); an input nfet of 0.42 um gives 16 and 52 ps earlier at typical and
   fast_hot. Open: the range rows were not rerun on this stage.

Power over budget
   The power deck gave 0.750 mW at typical on the core with the preamp detector, its clock-path
   stage and the sinks gated by vloc, with the unsteered delay stage and the rings' followers
   narrowed to 33 um, which were not kept (``signoff sim signoff/cuyver.toml power --corner
   typical``, schematic). The delay stage saves about 41 uA of
   the core's current at typical, about 0.074 mW; on the core before the preamp detector the deck
   gave 0.582 mW with it and 0.662 mW without. Every sink draws its load's running current while
   the rings are stopped, so the core draws about its running current all the time. A follower
   narrow enough to lower every vloc by 56 mV would save about 25 uW and take 56 mV of the rings'
   headroom at slow_cold, and the smallest delay stage saves under 1 uW (both on the core before
   the preamp detector). Open: 0.5 mW needs about 140 uA less continuous current, in the rings'
   steered stages and their loads or the detectors, whose sinks stand for them. The three
   attempts are in doc/attempts/power_1.md to _3.md.

Detectors' supply drew its running current while stopped
   The two dummy sinks on vloc_det drew the taps' and detectors' running current whenever a ring
   stopped, so the core drew about its running current all the time. Fix: the sinks are gone and
   vloc_det carries a fixed bleed, a res_high_po_0p35 of l=26 (39 uA at typical), so its taps and
   detectors draw only while the rings run. The taps and the two detectors draw about 118 uA
   while running, and the follower's vgs follows that current, so vloc_det steps down by 70 to
   110 mV when the rings start. The follower of vloc_det is 20 um wide, half a ring follower's,
   so that the bleed alone does not lift vloc_det past 1.08 V. A 40 um follower with a 12 uA
   bleed left it at 1.13 V stopped, an 8 um follower with 20 uA at 0.875 V running, and a 12 um
   follower with 30 uA at 0.898 V running, all at typical or slow_cold. The supply bench now
   gives, stopped and running:

   ==========  ==========  ==========
   Corner      stopped     running
   ==========  ==========  ==========
   typical     1.039 V     0.942 V
   slow_cold   0.994 V     0.923 V
   fast_hot    1.075 V     0.967 V
   ==========  ==========  ==========

   (``signoff sim signoff/cuyver.toml supply --corner CORNER``, schematic). Both ends now sit
   within 5 mV of the budget, and the lower running level costs the detector its precharge and
   decision rows at slow_cold (see Detector). Open: less charge in the detectors, which would
   shrink the step.

Current of each consumer
   ``signoff sim signoff/cuyver.toml currents --corner typical --schematic`` reads the drain
   current of each follower, of the rings' sinks, of the tap drivers' pfets and of the level-ups'
   pfets, averaged over 20 ns before and 60 ns after both rings start at mid trim code. The bleed
   is scaled from the stopped follower of vloc_det, which carries nothing else, and bias and trim
   are what is left of the core's vdd pin, with IREF's 10 uA added. Currents in uA at typical,
   on the core with the sense on ks and the 14/8 stage sources, before the charge balance went
   back to 4.4 um and the fine unit to 10/11:

   ===================================  =======  =======
   Consumer                             stopped  running
   ===================================  =======  =======
   vloc_slow follower                   96.4     95.0
   of which the ring's sink             49.7     0.0
   vloc_fast follower                   96.7     96.2
   of which the ring's sink             49.7     0.0
   vloc_det follower                    38.8     143.8
   of which the bleed                   38.8     35.3
   of which the slow taps' drivers      0.0      16.2
   of which the fast taps' drivers      0.0      14.5
   of which the detector and dummy      0.0      77.7
   level-ups (two clocks, two hits)     0.0      39.8
   bias and trim                        45.6     29.7
   whole core                           277.5    404.6
   ===================================  =======  =======

   With the rings running 14% of the time, as at 2 MS/s with 0.5 ns intervals, the core draws
   about 295 uA on average, against 195 uA for the rings, taps, detectors, bleed, bias and trim
   in the plan. The rings with their sinks and level-ups draw about 198 uA against 120, and the
   detectors' supply about 54 uA against 30. Bias and trim fall by 16 uA when the rings run,
   which is not explained; since they are taken by difference, that figure is the least sure.

Delay change at the deciding read
   The supply bench prints the change of the tap-to-clock delay at the deciding read
   (det_delay_change_ps). A second transient starts both rings together with the slow ring at
   the fast ring's code 41, so the periods are equal and the fast clock stays at the phase of a
   zero interval. With the periods apart, the detector's kickback moved the slow tap crossing by
   up to 60 ps as the phase swept, which hid the supply. Each slow cycle's delay runs from the
   fall of clk_slow to the crossing of the slow taps on which tap falls, and each fast cycle's
   from the fall of clk_fast to the fall of the detector clock, since each pair comes from one
   edge of its ring's sense node. The first cycle 5 ns after the start is compared with the mean
   of the cycles after 90 ns. The bench gives -1.39, 6.70 and -14.86 ps at typical, slow_cold and
   fast_hot. At fast_hot the clock delay moves by 15.7 ps, and the core with the dummy sinks gave
   -15.91 ps there (the clock delay from -72.6 to -89.4 ps, the same bench on a clean checkout
   of 527b928), so that part is the fast ring's own clock path, which settles over some 60 ns.
   At slow_cold the taps' delay moves 5.2 ps while vloc_det settles from its 71 mV step, and the core with the sinks gave 0.37 ps there. Open,
   see doc/attempts/det_delay_change_1.md.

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

Latch read on the taps' own edge
   With the nfet input pair the decision at slow_cold took 1.36 ns for 10 mV and 1.34 ns for
   200 mV (1.04 of half the period). On the edge that the detector reads, the slow taps cross at
   0.07 to 0.15 V, where the pair is off, so its drains fell only once the rising tap passed
   about 0.5 V, some 0.3 ns after the clock. The moment of the read then followed the tap's
   slope and the nfet threshold, which made the aperture run from 197 ps at fast_hot to 340 ps
   at slow_cold. Fix: a pfet pair, with about 0.9 V of gate drive at the crossing, charges fa
   and fb from ground while the clock is active, and fa and fb drive the latch's nfet pair. The
   pfet path is two devices deep (tail and input), against four in the pfet latch of the
   fourth detector_offset attempt. Each tap now carries one input pfet, about 12 fF, against
   3 fF before, and the taps now cross at 0.15 to 0.29 V.

Foot off at the clock's edge
   The nor of the clock and clr raised d1 through two lvt pfets in series, which took about
   0.7 ns at slow_cold, so stop had not risen again when the clock next rose and the latch
   evaluated only once it did. Fix: clr enters at the second gate of the pulse, a nand with
   clrb, and the clock drives plain gates.

Set and reset latch in series
   A falling lead raised q, and only then did q and lag pull qb down, 0.2 ns per gate at
   slow_cold, while the level-up switches only once both have moved. Fix: inverters of lead
   and lag pull qb and q down directly, so both sides move together. The clear device on qb is
   matched by one held off on q.

Evaluation phase too short at fast_hot
   The ring leaves the sense node high for 26% of the period at fast_hot and 46% at slow_cold,
   and the detector evaluated in that phase, so at fast_hot it could not precharge in half of
   it (1.38). Two clock inverters skewed to stretch that phase gave 54% at fast_hot but 83% at
   slow_cold, where every decision failed. Fix:
   the detector evaluates while its clock is low, so the preamp's pfets take the clock on their
   gates with no gate between the clock's edge and the read. The last clock inverter has an
   nfet of 4 um for that edge and a weaker pfet (2.52 um), whose later rise stretches the low
   phase to 34%, 55% and 76% of the period at fast_hot, typical and slow_cold. The latch
   precharges through pfets on d1 while the clock is high, 3 um wide on lag and lead, which
   carry the set and reset latch (about 25 fF each), and through pfets on stop once the window
   ends, so precharge no longer waits for a phase of a given length. The clock carries about
   50 fF of detector and wire.

Time step too small in the detector runs
   Now and then a run of the lone detector stopped on "timestep too small", with the trouble
   named on vclr, vdd, vloc, the clock source or a device's body node. Two such stops sat on
   corners of the clock's pwl source that fell where the latch or the level-up was switching.
   Moving that corner by 0.26 ps let the same deck run, and so did a step of 1 ps, though
   another deck then stopped at 1 ps. With the clock and the taps driven as behavioural
   sources (pwl of time), which set no breakpoints, the same decks ran with the same step of
   2 ps and gave the same hit edges to within 0.01 ps at the same CPU time. Two of ten mismatch
   samples at typical then stopped at the very end of a run whose stop time fell between two
   steps, and one of them, rerun with the stop 1 ps earlier or later, ran. Fix: the bench
   drives the measured waveforms as behavioural sources and ends each run on a whole step, and
   all ten samples then ran. clr now comes through 1 kohm, as from its kit buffer.

vloc step with the pfet preamp
   The supply bench (``signoff sim signoff/cuyver.toml supply --corner CORNER``, schematic)
   gives a vloc step of -27.5, -16.6 and -37.5 mV at typical, slow_cold and fast_hot when both
   rings start, against -12.3, -6.7 and -17.2 mV with the pulsed nfet detector. Each ring's
   detector clock now carries about 50 fF (the preamp's 8 um tail alone is about 25 fF)
   against about 15 fF, and the dummy sinks still replace the switching current of the first
   detector. Open: vloc_step, and a smaller preamp tail costs aperture at slow_cold (252 ps with
   4 um against 172 ps with 8 um).

Detector with the pfet preamp
   ``signoff sim signoff/cuyver.toml detector --corner CORNER --samples 0``, schematic, no
   mismatch:

   ==========  ==============  =========  =========  ============  ==========  ============
   Corner      evaluation      precharge  decision   aperture      offset      tap slope
               phase                                                           at crossing
   ==========  ==============  =========  =========  ============  ==========  ============
   typical     55%             0.63       0.74       105 ps        1.1 mV      4.0 mV/ps
   slow_cold   76%             0.09       0.91       169 ps        -0.5 mV     2.4 mV/ps
   fast_hot    34%             0.91       0.60       61 ps         1.3 mV      5.8 mV/ps
   ==========  ==============  =========  =========  ============  ==========  ============

   Precharge is over half of the shorter clock phase, decision over half of the period. The
   aperture is the time from the clock's edge at vloc/2 to the read, taken from the two flip
   points at which the reading turns. One run of the bench costs about 100 CPU seconds. Ten
   mismatch samples at typical gave offsets from -28.1 to 37.1 mV (sigma 18.3 mV, two outside
   15 mV), see the fifth detector_offset attempt. Open: the offset, and the aperture, which
   still spreads 108 ps over the corners, against 143 ps before (197 to 340 ps), since the
   preamp needs longer at slow_cold to raise fa and fb past the nfet threshold. A
   12 um preamp tail gave 27 and -3 ps at slow_cold and fast_hot but late decisions at fast_hot
   (1.26 of half the period), and was not kept.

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

CPU time with three supplies and the preamp detector
   The whole run of ``signoff/cuyver.toml`` on the schematic with three followers, the preamp
   detector and its clock-path stage took 27.0 minutes of wall time and 148.6 CPU minutes, and
   that of ``signoff/core.toml`` with the extraction 0.8 minutes. The table below is from the
   run before these changes; the benches cost about the same a run, the detector bench a little
   more for its longer clock path.

CPU time a bench, reworked ring and detector
   From the whole sign-off run of both configurations on the schematic (``signoff run
   signoff/cuyver.toml``, then ``signoff/core.toml``), one ngspice thread a run, eight runs
   side by side. It took 25.9 minutes of wall time and 131.8 CPU minutes. Seconds a run:

   ==========================  =========  =========  =========  ========================
   Bench                       typical    slow_cold  fast_hot   samples (typical)
   ==========================  =========  =========  =========  ========================
   trim, 64 codes              489        507        491
   lsb, one point              69         68         60         60 to 85 each, 10
   conversion                  122        121        107
   ripple                      129        120        106
   range                       196        189        189
   tester, one ring            45, 42     40, 39     46, 45
   skew, one sample                                             91 to 118 each, 20
   detector                    88         102        94         72 to 100 each, 10
   ring                        38         38         37
   supply                      8          7          9
   power (transistor ctrl)     936
   ==========================  =========  =========  =========  ========================

   The core's own configuration (DRC, LVS, extraction, the supply bench on the extracted core
   and its planted fault) adds well under a minute. The trim sweep, at about 8 minutes, is the
   longest core run after the power deck, and the 20 skew and 10 detector samples are the
   largest share of the CPU. The whole CI run, with the build and the tests, is printed at the
   end of ``.ci/run``.

CPU time with the model, logic and flow benches
   The whole run of ``.ci/run`` on a clean clone at commit 0d0a824 (schematic) took 2156 s of
   wall time: 1832 s for the rows of ``signoff/cuyver.toml`` and 270 s for its three planted
   faults. Each new bench's run took, in seconds of wall time with eight runs side by side:

   ==========================  =========  =========  =========
   Bench                       typical    slow_cold  fast_hot
   ==========================  =========  =========  =========
   model                       321        258        312
   agreement                   299
   code_edge                              263
   logic (Icarus)              7
   flow (two cores)            103
   range, with the alias slot  283        293        308
   power (transistor ctrl)     1029
   ==========================  =========  =========  =========

   The model and agreement benches each spend about 50 s on the trim search, 30 s on the timing
   run, 60 s on the five runs of the threshold bisection, 80 s on the detector bench's offset, and
   under 10 s on the Icarus sweep. signoff starts the benches in the order of the rows, so the
   power deck, whose row is the eleventh, starts after about 12 minutes and ends the run: the
   rows take 30.5 minutes, over the 30-minute aim, and the faults add 4.5.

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

Alias band in the RTL simulation
   The logic bench (``signoff sim signoff/cuyver.toml logic --corner typical``, the RTL around
   the model with the parameters of ``tests/cases/model_typical.args``) read codes 0 and 1
   without overflow from Tslow to Tslow + 20 ps (Tslow 2074.4 ps, LSB 19.9 ps). The model's
   sweep bench (``benches/model_sweep.sv`` through ``cuyver.model.run``, +sweep_from_ps=2040
   +sweep_to_ps=2120 +sweep_step_ps=2 +trim=33) placed the band at 2070 to 2098 ps. In that band
   the first reading already lags, as after a zero interval, so only slow_late can mark it.
   slow_late compares the second clk_slow rise with the first clk_fast rise, but the slow clock
   rises 1043.7 ps after its tap and the fast clock 1015.4 ps after the detector reads, so the
   flag's boundary lay at Tslow + 23.6 ps and the detector's at Tslow - 4.5 ps. On silicon, and
   in the synthesised netlist, running reaches slow_late one clock-to-output delay after the
   fast edge (0.3 ns in the kit models), which moves the boundary to about Tslow - 0.28 ns,
   where the count limit already gives overflow. The logic bench compiled with the synthesised
   netlist in place of the RTL, with the ring clocks held low for the first 5 ns as in the
   d_cosim top, had no failure in the alias case. The RTL's own flop had no delay. Fix: running
   is a kit dfrtp_1 instance in the RTL, so every simulation carries the delay, and the bench
   passes. The delay must exceed the misalignment of the clocks (28 ps at typical) and stay
   below about 0.8 ns, where the flag would start to mark codes below 64.

clr released between reset and test mode
   With test_mode high through a reset, clr fell for half a refclk cycle after the release and
   rose again one edge later, when the switch into test mode began. START and STOP in that half
   cycle started both rings in conversion mode, the switch stopped them, and test mode then
   waited for pins that had already come (logic bench, case reset_test_mode: no valid for the
   first window). By the same logic a mode input that changes again during a switch opens the
   same half cycle after it, which no bench has run. Fix: hold, which keeps clr high after reset
   and after each load, also stays high while a mode change waits for switching to begin. The
   tester bench on the new netlist (``signoff sim signoff/cuyver.toml tester --corner typical
   --at ring_sel=0``) then counted 97 against 97.07 simulated cycles.

Controller flow
---------------

``make flow`` runs ``python3 -m cuyver.bench_flow``: the kit's stock OpenROAD-flow-scripts flow
on cuyver_ctrl (flow/config.mk and flow/cuyver_ctrl.sdc, two cores, in build/flow), then one
OpenROAD session for each corner on the routed design and the flow's extracted parasitics
(flow/timing.tcl). The sign-off bench runs the same command. ``make flow`` on the controller
with its ring registers mapped by hand (below) gave the figures below in 3.4 CPU minutes, with no
router or antenna violations (``violations`` counts both).

.. list-table::
   :header-rows: 1

   * - Liberty
     - setup slack, ns
     - hold slack, ns
     - pulse width violations
   * - ss_100C_1v60
     - 0.058
     - 0.107
     - 0
   * - ff_n40C_1v95
     - 0.651
     - 0.051
     - 0

The traps that ``signoff help closing`` lists for the stock flow were taken as given: both
corners with a hold margin, the SDC read again after the tree, no metrics reports, the mux's two
ring clocks made only once the tree is built, each ripple stage's clock on a buffer after its
register, and the gate's output as a combinational master. With both corners in one session the
flow's repair reported a removal miss of 0.40 ns at count[0]'s reset that neither corner shows
alone (0.29 ns at ss, 0.09 ns at ff).

Set flops at the slow corner
   hit_q and hold were mapped to dfstp, which takes about 1.2 ns from clock to a rising output at
   ss_100C_1v60, and hit_q's paths to the gate's enable, done and armed missed setup by 0.4 to
   0.5 ns. Fix: the set flops are dont_use, so synthesis maps both registers to dfrtp with
   inverters.

Clock tree behind the mux
   The tree builder took the clock gate for a macro sink, put three levels of clkbuf_16 (0.7 ns
   at ss) between the mux and the ring registers, and added four delay buffers on clk_slow to
   match them. hit then missed hold by 0.46 ns at ss. Fix: the tree is built for refclk alone,
   and the mux drives the ring clock's six sinks directly.

Ripple buffers removed
   The buffers that carry the ripple stages' clocks were first added after synthesis, and global
   placement removed them with every other buffer, so the SDC found no ripple_clock_0 after the
   tree. Marked dont-touch, they were left out of the power connections. Fix:
   flow/clock_cells.tcl adds them just before the tree.

Ring registers at the slow corner
   done, armed and hit_q missed setup at ss_100C_1v60 by 0.23, 0.14 and 0.07 ns (``make flow``).
   There dfrtp takes 0.90 ns from clock to output and 0.24 to 0.27 ns of setup, which with the 5%
   derate and 0.05 ns of uncertainty leaves about 0.4 ns of the 1.6 ns period for logic, and the
   test-mode window, which shared these registers, put a mux into every next state. Synthesis
   against the slow Liberty gave -0.23 ns. Fix, in three steps on the same flow: the test-mode
   window got its own two flops (-0.05 ns, with an or2 on armed at 0.5 ns), then lags, armed and
   done became kit dfrbp flops whose next states are nands of their inverted outputs, since
   synthesis at the typical Liberty had merged done's terms into an a221o of 0.6 ns (-0.05 ns,
   armed's and done's own loops through the slow rise of Q_N), then the rise of those inverted
   outputs, which no ring edge can cause because both registers only ever set, was taken out of
   their own loops (+0.058 ns). done may now rise in test mode, where clr and the gate ignore it.

Ring clock low phase at the slow corner
   At the ring registers the clock's low phase was 0.53 ns at ss against the 0.69 ns that dfrtp
   needs, because the synthesised mux2 fell about 0.25 ns later than it rose (eight pulse width
   violations). An inverting mux with a clock inverter was taken apart by the tree step's
   inverter repair. Fix: the mux is three nand2 cells, whose edges match, and the select pins'
   gating checks are false paths, since select changes only while clr holds both rings. No
   pulse width violation remains at either corner.

Whole converter
---------------

Stop-path offset against the detector's aperture
   With the current-steering ring and the pulsed detector, the zero-interval code was 21 at
   typical and 36 at slow_cold (range bench), with the starved delay stage in the detector
   clock's path. Only about 80 ps of it was that stage. The detector reads the taps 110 to
   420 ps after its clock crosses vloc/2 over the corners, and the clock's slow ramp added
   more. Fix, in part: the clock now comes from the sense inverter through two unstarved
   inverters, and the taps pass the starved stage at four times the ring current and one
   inverter. The skew bench (mid trim code, no mismatch) then gives -132, -216 and -35 ps at
   typical, slow_cold and fast_hot, and the range bench of the whole run gives zero-interval
   codes of 5 at typical and 19 at slow_cold, while at fast_hot a zero interval still reads
   "leads" and overflows, not yet traced. The spread over the corners is the
   detector's aperture, which the ring's delay cannot follow. Open: range_zero_code, until the
   aperture is short and steady. The three attempts are in doc/attempts/range_zero_code_1.md
   to _3.md.

Stop-path offset with the pfet preamp
   With the preamp the detector reads the slow taps 61 to 169 ps after its clock's edge, against
   197 to 340 ps before, so the taps' starved stage now came after the read. Taken from the
   sense node through one inverter, the clock made the skew bench flip outside -600 to 300 ps
   at typical, and the conversion bench at fast_hot read overflow at 0.2 ns, 3 at 0.5 ns and 30
   at 0.9 ns. Taken after the taps' own starved stage, it gave a skew of +151 ps at typical. Fix: the clock passes a starved
   stage of its own at the ring current (one source of w=8 l=8, mirrored from the bias diode)
   and two inverters, and the taps their stage at four times the ring current and two
   inverters, so the clock lags the taps by a delay that follows the stage delay. The skew bench
   (``signoff sim signoff/cuyver.toml skew --corner CORNER --samples 0``, schematic) then gives
   -54, -28 and -112 ps at typical, slow_cold and fast_hot, and the range bench zero-interval
   codes of 2, 1 and 4 (``signoff sim signoff/cuyver.toml range --corner CORNER``, schematic,
   trim codes 33, 28 and 38). At typical every range row is met, with 56 and 59 at 0.95 and
   1.05 ns. The stage draws the ring current from vloc all the time, about 10 uA a ring. Open:
   slow_cold reads 1, and there and at fast_hot the range bench exits on the 0.95 and 1.05 ns
   overflows, see the fourth range_zero_code attempt.

Period difference lost during a conversion
   The conversion bench at fast_hot (trim code 38, LSB 16.8 ps from the trim search) reads 35
   at 0.2 ns and overflow at 0.5 and 0.9 ns. Saving the clocks of the 0.9 ns conversion shows
   why. Both periods fall together from about 2.23 to 1.95 ns over the first 70 fast cycles,
   and Tslow minus Tfast stays within -5 to +6 ps of zero cycle by cycle, so the fast edge
   hardly gains on the slow one. The same deck with the previous detector gave 14 ps falling
   to 7 ps, and with the preamp's input pfets at 1 um instead of 4 um a steady 2 to 3 ps. The
   rings therefore pull each other while vloc settles after the start. At typical the same
   bench converts all three intervals (12, 27 and 52, LSB 21.3 ps at trim code 33, code error
   7.1 LSB), and at slow_cold it reads 8 and 20 at 0.2 and 0.5 ns and overflow at 0.9 ns. Not
   traced further. The cause was the kickback on the taps that fed the level-ups, below (Clock
   edges moved by the detector's kickback).

Clock edges moved by the detector's kickback
   With one follower for each ring and one for the detectors, the conversion at fast_hot still
   read 20, 37 and 63 at 0.2, 0.5 and 0.9 ns against a trimmed 19.4 ps (code error 6.9 LSB), and
   the difference of the clock periods swung from 10 to 22 ps a cycle with the phase between the
   rings, even with ideal supplies for the rings. Measured on the rings' own s2 nodes the
   difference held at 16.6 ps in the lagging phase and 17.3 ps in the leading one (own decks of
   the core alone, fast_hot, trim code 36). The level-ups took their inputs from the taps, and
   the pfet preamp's kickback on the taps moved their edges by tens of ps with the phase, so the
   trim search, which reads the clocks over 24 cycles from a common start, measured the wrong
   period difference. Fix: the level-up takes its own pair of inverters from the node before the
   tap drivers. The conversion then gave 10, 24 and 44 at typical (code error 0.59 LSB), 13, 27
   and 48 at fast_hot (1.02 LSB) and 5, 21 and 42 at slow_cold (0.94 LSB)
   (``signoff sim signoff/cuyver.toml conversion --corner CORNER``, schematic).

   The zero-interval offset moved with it: the 0.2 ns codes put it near 0 LSB at typical, -5 at
   slow_cold and +3 at fast_hot, so a zero interval reads overflow at typical and slow_cold and
   the range bench stops there. Open: range_zero_code and the range rows.

Long intervals overflow at typical
   With that stop-path delay, the conversion bench at typical gave codes 19 and 35 at 0.2
   and 0.5 ns (LSB 19.9 ps at trim code 34) and overflow at 0.9 ns. A run with the ring clocks
   and hit saved showed the fast ring closing on the slow one by 31, 26 and 20 ps in the first
   cycles and by 14 to 18 ps later, so the phases crossed near cycle 52, not 45, and with the
   offset of about 9 LSB the count passed the limit. The causes were the dummy sink's kick on the
   ring bias and the pull of the rings on one vloc, both above (Ring, Dummy sink kicked the ring
   bias, and Supply, Rings pulled by a shared vloc). With both fixed the conversion at typical
   gives 21, 37 and 56 (code error 0.89 LSB).

Codes against the time step
   On the first circuit (ring and detector before the rework, trim code 32, LSB 19.53 ps), the
   conversion deck at typical gave codes 52, 16 and 31 at 0.9, 0.2 and 0.5 ns with its 50 ps
   step (code error 0.36 LSB) and 51, 17 and 31 at 25 ps (1.84 LSB), from
   ``signoff sim benches/both_ways.toml conversion_half_step --corner typical`` (183 CPU
   seconds). The 0.2 and 0.9 ns codes moved by one, so the codes are not yet independent of
   the step. Both moved codes sit near a detector decision on a slow regeneration, as in the
   comparison of the two controllers above. Not rerun on the reworked ring and detector, whose
   0.9 ns conversion overflows at either step. Open.

Model
-----

Deciding read later than the lone detector gives
   The first model took its aperture from the detector bench's lone detector (97.4 ps at
   typical), whose inputs are piecewise-linear copies of the core's tap edge. The agreement bench
   (``signoff sim signoff/cuyver.toml agreement --corner typical``, schematic, trim code 33) then
   read 25 from the model at 0.5 ns against 27 from the whole converter. The receivers and core
   run at 0.3 ns showed the cause. The deciding read was the 18th, and the read before it still
   read "lags" although by that aperture it sampled 6.9 ps before the slow window opened. In the
   core the taps also carry the detector's kickback, which the lone detector's 2 kohm stand-in
   gives only in part. Fix: the model bench bisects the interval in five runs of the receivers
   and core until the deciding read turns, and sets the model's aperture so that the model turns
   at the same gap. The lone detector's offset is kept, and its aperture is printed beside the
   one used. The agreement bench then read 26 against 27 (code_difference_lsb 1, met).

Circuit slips that leave the model's linearity alone
   Two slips were tried as the planted fault of the model, each on a copy of the project with
   ``signoff sim signoff/cuyver.toml model --corner typical``. With the slow ring's three
   decoupling cells moved to vloc_fast, the slow supply stepped 1.0 mV at ring start and settled
   in 93 ps, and INL and DNL were 0.04 and 0.05 LSB. With the slow ring's detector sink moved
   from vloc_det to vloc_slow, the slow supply stepped 32 mV (1.56 ns) and the zero-interval code
   rose to 12, but INL and DNL stayed 0. A step at ring start shifts the ring's phase by a fixed
   amount once it has settled, and the first code of the range is reached only after that, so
   the end-point line absorbs it. The planted fault was therefore aimed at the agreement row,
   with a slip in the top level, which the model's block runs do not contain.

Crossings
---------

``make crossings`` runs each block's shortest bench at six corners beyond the sign-off
three (benches/crossings.toml): ss at 85 C and 1.71 V, ss at -20 C and 1.71 V with low
passives, ff at -20 C and 1.98 V, ff at 85 C and 1.71 V, and typical transistors with high and
with low passives, and the trim bench at the second of them. Of the five first crossings, only
the blocks that the rework left alone were run, by ``make -j3 build/crossings/blk_levelup.log
build/crossings/blk_receiver.log build/crossings/release.log`` (schematic, 38 CPU seconds).
Every row was met at every crossing:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_cold
     - ff_hot_low_supply
     - tt_high_passives
     - tt_low_passives
   * - level-up delay, rise / fall, ns
     - 0.22 / 0.29
     - 0.10 / 0.16
     - 0.13 / 0.20
     - 0.14 / 0.21
     - 0.14 / 0.21
   * - receiver delay, ns
     - 0.21
     - 0.12
     - 0.16
     - 0.17
     - 0.17
   * - release: -100 ps ignored, +100 ps taken
     - met
     - met
     - met
     - met
     - met

The supply bench on the three followers, with the unsteered delay stage and the sinks gated by
vloc, was run at the crossings by ``make build/crossings/supply.log`` (schematic, about 50 CPU
seconds). Headroom and budget held everywhere, but the rings' step missed at two crossings:

=================  ===============  ==========  ================
Crossing           rings' vloc      rings'      detectors' step
                   running, V       step
=================  ===============  ==========  ================
ss_hot             1.023            -8.2 mV     -7.6 mV
ff_cold            1.016 to 1.017   +7.8 mV     +15.3 mV
ff_hot_low_supply  1.055 to 1.056   +2.3 mV     +1.2 mV
tt_high_passives   1.015 to 1.016   -3.0 mV     -0.4 mV
tt_low_passives    1.018            +1.7 mV     +6.3 mV
=================  ===============  ==========  ================

A ring's running current grows about as much from cold to hot as from ss to ff, while a sink
gated by vloc follows process more than temperature. The ring and detector benches were not run
at the crossings on the reworked ring and detector. Both stand open in ``signoff/pending``
(crossings).

Fast ring over 3 ns at slow transistors with low passives
   At ss, -20 C and 1.71 V with resistors and capacitors low (ss_cold_low_passives) the trim
   bench gives a fast-ring period of 3.064 ns at mid coarse code, against 3 ns (``make
   build/crossings/trim.log``, schematic, 19 minutes); trim step 2.51 ps and range 66.6 ps are
   met there. The ring bench gives 3.069 ns there (S 0.78), 3.071 ns with only the resistors
   low and 2.908 ns with only the capacitors low, against 2.910 ns at slow_cold (ring bench,
   ``signoff sim``, schematic, about 4 minutes a corner). Cause: vst, the steering devices'
   gate, sits under vloc by a divider's share plus the drop of xnk's current, a copy of the ring
   current, across the poly resistors. Low resistors shrink that drop, raise vst, and the
   steering devices take more of each stage's current. The drop from the ring current is also
   what holds S up at the slow corners, so it cannot simply be moved onto the divider. Two
   changes were tried at the ring bench (doc/attempts/fast_period_1.md and _2.md): more of the
   drop from the divider made every corner slower (3.079 ns here, 3.011 ns at slow_cold) with S
   under 0.7 at three corners, and a longer xrs met 3 ns here (2.907 ns) but left S at 0.68 at
   fast_hot, where the row holds now, and cut S*T there by a fifth, which would take the trim
   range at fast_hot, already missed, further down. Neither was kept; the case stands open in
   ``signoff/pending`` (crossings).

Layout
------

.. figure:: cuyver_core_layout.png

   cuyver_core as drawn by ``make layout`` from the netlists of this branch and pictured by
   ``layout/plot.py`` (drawn layout, implants and markers hidden), 203 by 191 um.

``layout/core.py`` reads cuyver_core and the blocks it includes, flattens them and draws every
device with klayout.db shapes. It finds the rings' devices by their place in the circuit, not
by name, so the same script draws a reworked ring. Devices stand in rows with a channel of met2
tracks to each row, and nets whose spans do not overlap share a track.

The rings and their loads fill the bottom of the core, each row in two halves, the fast half the
mirror image of the slow half about the core's axis. From the bottom up the rows hold the dummy
sinks and the bias devices, with the two bias diodes side by side at the axis, the bias
resistors, the starving sources, the ring stages with their tap, sense and clock inverters, the
detector and its dummy, and the level-ups. In the rows of stages, detectors and level-ups the
nfets stand below a channel and the pfets stand upside down above it, so both devices of an
inverter reach their output track in a short strap. The nfets rise in met1 and the pfets come
down in met3, so the two kinds of strap never meet. This middle channel carries only the row's
own nodes and the nets that reach both bands. The supplies and every other net that leaves the
row run in an outer channel, below the nfets or above the pfets, on the side of the band they
come from. The rings' tap drivers, which draw on the detectors' supply, stand in the detectors'
row, and each half's n-well stops short of the axis where the two halves sit on different
supplies. Each row runs along its block's signal path, from the far end at the outside to the
taps at the axis, so the taps, the detector inputs and the level-up inputs stand within a few um
of one another, and the starving source of each stage stands below its stage. Source and drain
rows are 0.29 um wide, as the netlists assume, and the widest short devices, the ring stages
among them, take an even number of fingers, so each drain row serves two gates.

A net that only these rows share gets a short met3 column beside its own terminals, the fast
twin at the mirror place of the slow net's column. The pfets' met3 straps leave no room for a
column inside a row, so a lane 6 um wide at the axis, kept clear of pfets, carries the columns of
the nets that cross it, the taps and the detector clocks. Every other net of more than one row,
every port and every net of the caps gets a met3 column at the side, the slow ring's on the left
and the fast ring's at the same rank on the right. Each clock column stands between two quiet
columns, and in a channel the clocks take the last tracks, after the supplies, while hit has an
empty track on each side. The DAC units of both DACs alternate ABBA along
shared diffusions above the rings, and the detectors' dummy sinks stand above them. The eleven
MIM caps lie over the top rows, centred, on one vss bottom plate, their top plates joined in met4
by one lane a net above each row of caps, and the script stops if the plate would cover a local
column or a lane would cross another net's plate. Each of the three followers is in a deep
n-well of its own with an n-well ring on vdd and a p-well tie on its vloc. Every port is labelled
at the top of its met3 column.

The drawn core is checked by ``signoff run signoff/core.toml`` and simulated there on its
capacitance extraction. The benches of ``signoff/cuyver.toml`` still simulate the schematic.
``signoff sim signoff/core.toml rings --corner CORNER`` runs ``benches/rings.sp`` on the extracted
core and prints both ring periods at mid code.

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

Rings slowed by their wiring
   The first layout put all nfets of both rings' inverters in one run and all pfets in the
   next, so each stage node ran about 50 um along the channel beside the other ring's nodes.
   The extraction gave the stage nodes 20 to 36 fF, and both periods rose from about 1.85 ns
   to over 3.8 ns. On the schematic, 20, 20 and 30 fF on the slow ring's s0, s1 and s2 gave
   5.94 ns against 1.87 ns, while 50 fF on each of its starved source nodes gave 1.82 ns, so
   the stage outputs matter most. Grouping each ring's inverters in one row left 8 to 13 fF on
   the stage nodes and 49 to 64 fF on the taps, whose tracks ran out to the columns at the
   sides of the core, and both rings ran near 3.9 ns.

   Fix: the floorplan above. The rows of stages first kept every net in the channel between the
   bands, so each stage node's straps crossed the supply, bias and starved source tracks, and
   the stage nodes carried 6 to 13 fF. Moving the supplies and the nets that leave a row from
   one band to outer channels shortened those straps, the finger pairs and the narrower source
   and drain rows cut the drain junctions on the stage nodes, and the rings at typical went from
   3.86 to 3.18 ns. Stage-by-stage interleaving of the two rings, and a common-centroid array of
   both rings' starving sources, were not kept. Either puts each stage node, or each starved
   source node, across the other ring's devices, and that distance is the wire that slows the
   ring. The starving sources of the two rings instead stand at mirrored places about the axis,
   like the rest of the rings, which cancels a gradient across the axis but not along it.

   Open: the stage nodes still carry 4.9 to 7.8 fF against the goal of 3 fF, and the rings run
   at 3.75 ns at slow_cold and 3.18 ns at typical, over the 3 ns limit. What is left is each
   node's straps and track, the interleaved fingers of the start stage's en device, whose drain
   rows sit between those of m0, and the coupling to vloc through the pfets' n-well. Even 3 fF
   would not be enough. The extracted core with every wire capacitor removed and 3 fF to vss on
   each of s0, s1, s2, m0, c0 and the c of both starved stages of each ring runs at 3.09 ns at
   slow_cold, 2.74 ns at typical and 2.64 ns at fast_hot, against 2.46, 2.18 and 2.15 ns with no
   wire at all. Each stage falls on a starving current of about 10 uA, so the stage needs less
   capacitance of its own or more current, and the power row leaves no room for more current.

   Periods at trim code 32 with both rings running, iref and vref (1.605 V) driven as in
   ``benches/supply.sp``, over the 12 cycles of clk_slow and clk_fast from the sixth rising edge
   to the eighteenth (``signoff sim signoff/core.toml rings``, extracted). The schematic runs
   keep the estimated wire loads and use the same deck. The layouts were drawn and extracted
   from copies of the netlists without those loads. The first floorplan is the layout drawn
   before the outer channels, from the same netlists.

   ====================================  ===============  ===============  ===============
   Figure                                typical          slow_cold        fast_hot
   ====================================  ===============  ===============  ===============
   Tslow, Tfast, schematic, ns           2.379, 2.339     2.662, 2.636     2.352, 2.307
   Tslow, Tfast, first floorplan, ns     3.859, 3.780     4.521, 4.444     3.495, 3.444
   Tslow, Tfast, extracted, ns           3.181, 3.118     3.750, 3.709     2.923, 2.858
   Tslow minus Tfast, sch/first/ext, ps  40 / 79 / 63     26 / 77 / 41     45 / 51 / 65
   vloc running, extracted, V            1.004            0.979            1.041
   ====================================  ===============  ===============  ===============

   Wire from the same extraction, the sum of every capacitor on the net, on the slow ring. The
   largest difference between twins on a ring node is 9.5 fF on vst in the first floorplan and
   0.6 fF on sdtap in this one, where the stage nodes match within 0.4 fF.

   ===================================  ====================  ====================
   Wire, fF                             first floorplan       extracted
   ===================================  ====================  ====================
   s0, s1, s2                           8.6, 7.0, 9.0         7.8, 4.9, 6.2
   m0, c0                               6.2, 8.7              6.2, 8.6
   c of the two starved stages          10.0, 7.7             8.5, 7.9
   a, q, d, r of the tap path           8.2, 5.9, 6.9, 4.5    5.8, 4.0, 4.5, 3.0
   c of the tap-path delay stage        15.3                  14.2
   taps stap, stapb, sdtap              19.0, 18.1, 16.7      16.7, 14.5, 14.1
   steering bias vst, slow and fast     29.2, 38.7            18.3, 17.7
   clk_slow, en_slow                    18.9, 28.3            11.0, 18.5
   Area, um                             200 by 178            189 by 173
   ===================================  ====================  ====================

   Tslow minus Tfast still grows on the extracted core, by 15 to 23 ps over the corners. Wire
   on the ring nodes alone adds little to it: with every wire capacitor removed the extracted
   core gives 35 ps at typical, and with 3 fF on each ring node 38 ps. The rest comes from nets
   that the two rings do not see alike, the enables above all. Removing the capacitors of
   en_slow and en_fast alone brought the difference at typical from 70 to 46 ps, before the
   clock and hit tracks were moved off en_slow.

Pfet straps blocking the local columns
   With the pfets' straps in met3, every place inside a row lay within 0.65 um of another net's
   strap, so the search for a local column ran about 40 um out, and the taps came out at 20 to
   42 fF. Fix: a lane 6 um wide at the axis with no pfet in it, where the taps, which all end
   at the axis, take their columns.

Taps placed apart in the two passes
   The first pass drew each row at x = 0 and the second at its offset, and a tap was due when
   a run passed 10 um. A sum that came to exactly 10 um in one pass and a hair over in the
   other put a tap in one pass only, so every later terminal moved by 1.3 um. A local column,
   placed from the first pass, then merged sdtap and fdtap with vloc in LVS and stood 0.01 um
   from a pfet strap.
   Fix: the stacked rows count from zero and add the offset only when they draw.

Resistor implants too close
   The bias resistors of the current-steering ring stood side by side in the ABBA row with
   0.2 um between their poly resistor implants, where KLayout needs 0.84 um (rpm.2). Fix: a
   resistor's element includes 0.45 um of margin on each side.

Wiring unequal between the rings
   With each ring's inverters grouped but the fast group only reversed, not mirrored, the
   stage nodes differed by up to 1.6 fF between the rings and the taps by up to 6 fF, and
   Tslow minus Tfast at trim code 16 was 104 ps against 51 ps on the schematic. The track
   packing and the cap plate, which then covered the slow side only, were not symmetric either.
   Fix: the fast half of a shared row is drawn as the mirror image of the slow half, the dummy
   detector as the mirror image of the detector, twin nets share a track, and the cap plate is
   centred. The stage nodes now match to 0.1 fF and the taps to 1.3 to 2.3 fF.

Drain rows wider than the netlists
   Source and drain rows 0.5 um wide gave the extracted devices 0.5 um times W of junction where
   the netlists give 0.29 um times W, and the extracted core with every wire capacitor removed
   ran at 2.57 ns at typical against 2.38 ns on the schematic. Fix: rows 0.29 um wide, the
   least the licon rules allow, and for a pfet wide enough to keep 0.64 um between the met3
   straps of a flipped band.

Steering biases unequal
   The bias row alternated the rings' devices ABBA, and both bias resistors were drawn the same
   way round, so the fast ring's resistor had its vloc end at the axis. vst carried 29.2 fF on
   the slow ring and 38.7 fF on the fast one. Fix: the bias and sink devices and the resistors
   stand in mirrored halves like the other rows of the rings, with the bias diodes side by side
   at the axis, 3.4 um apart. vst now carries 18.3 and 17.7 fF. Removing every capacitor of vst
   moved Tslow minus Tfast by 1 ps, so vst was not what made the difference grow.

Clocks coupled into the enables
   With the outer channels, clk_slow, en_slow and hit took neighbouring tracks for about 65 um in
   both outer channels of the level-up row, which put 15.7 fF from clk_slow and 15.9 fF from hit
   on en_slow. Fix: in a channel the clocks take the last tracks, after the supplies, hit has an
   empty track on each side, each clock's side column stands between two quiet ones, and a slow
   column without a fast twin ranks after the twins. en_slow now sees about 1 fF from each.

Level-ups missing tap pulses at fast_hot
   Routing every net that leaves a row in the outer channels also ran clk_slow and clk_fast in
   both outer channels of the level-up row to their side columns, 28 to 32 fF, and at fast_hot
   the level-ups' outputs stayed between 1.48 and 1.99 V. Fix: a net with terminals in both bands
   stays in the middle channel, and the clocks carry 10 to 11 fF. Later, fingers of at most 1.5 um
   in the tap path shortened the high phase of ftapb at fast_hot from 0.91 to 0.83 ns, and
   clk_fast gave 10 rising edges where ftap gave 25. Fix: only devices wider than 2.9 um take
   finger pairs. The level-ups keep little margin for short tap pulses at fast_hot.

Rings in stage order
   Ordering each ring's devices in the order of its stages, with the start stage's devices
   together and its s2 inputs next to the last stage, cut s1 to 3.9 fF and m0 to 4.6 fF and ran
   the rings at 3.10 ns at typical and 3.65 ns at slow_cold. At fast_hot it shortened the low
   phase of stap from 0.78 to 0.64 ns, and the level-ups' outputs then stayed above 1.7 V. With
   the wire on the level-ups' own nodes removed the clocks ran again, and with half of it the
   fast clock still missed edges (Tslow minus Tfast 170 ps). Not kept: before the rings can run
   faster at fast_hot, the level-ups need to be about twice as fast, or the taps need a longer
   low phase.

Extracted rings with three supplies
   With the rings, detectors and tap drivers on their own followers, the extracted core at mid
   code runs Tfast at 3.48, 2.85 and 2.64 ns and Tslow minus Tfast at 78, 79 and 62 ps at
   slow_cold, typical and fast_hot (``signoff sim signoff/core.toml rings --corner CORNER``,
   extracted), against about 20 to 40 ps on the schematic. A ring current 25% higher (base
   pfets w=17.9, dac diodes w=8.8) gave 2.33 ns at typical, but at slow_cold the taps then swung
   only to 0.45 V and no clock reached the controller: the tap path's starved stage narrows the
   tap pulse, and the faster ring left too little of it. Not kept. Open: the ring and its tap path
   must be reworked for their wire before the benches take the layout, and the slow ring's extra
   wire, about 40 to 60 ps of period, must be found.

Core over its area budget
   With three followers, the detectors' dummy sinks, the preamp detector and the level-ups' own
   inverters the core draws 219.6 by 187.7 um, 41,225 um2 against the 40,000 um2 of the plan
   (``make layout``). The widest rows are the detectors with the tap drivers (188 um) and the
   starving sources (184 um), and the columns at the sides add about 35 um. Open.

CPU time of the extraction
   Magic's extraction of the core takes 2.1 s of CPU time and writes about 1,250 capacitors.
   The 100 ns run of both rings in ``benches/rings.sp`` takes 24.8 s of CPU time on the extracted
   core against 15.8 s on the schematic. The supply bench takes 12.9 s on the extracted core
   with the extraction in it (``signoff sim signoff/core.toml supply``) against 9.3 s on the
   schematic, all at typical.

Detector on the bled supply
   With vloc_det on its bleed it runs at 0.938, 0.922 and 0.966 V at typical, slow_cold and
   fast_hot with both rings running, against about 1.0 V on the sinks, and the detector bench
   gives:

   ==========  =========  =========  ============  ==========
   Corner      precharge  decision   aperture      offset
   ==========  =========  =========  ============  ==========
   typical     0.79       0.94       113 ps        1.4 mV
   slow_cold   1.51       1.25       196 ps        -0.3 mV
   fast_hot    1.24       0.71       71 ps         1.1 mV
   ==========  =========  =========  ============  ==========

   (``signoff sim signoff/cuyver.toml detector --corner CORNER --samples 0``, schematic). Open:
   precharge at slow_cold and fast_hot, decision at slow_cold, and the aperture, which spreads
   125 ps over the corners. The detector_aperture row holds it between 90 and 120 ps, 30 ps of
   the 40 ps window of the zero-interval code, about its typical value. Ten mismatch samples at
   typical gave offsets of -5.4, -9.2, 12.5, 9.7, 9.4, -8.0, 6.5, -26.7, -11.2 and 49.7 mV, two
   outside 15 mV, and apertures of 98 to 115 ps (``signoff sim signoff/cuyver.toml detector
   --corner typical --samples 10 -j 2``). The input pair is unchanged, so detector_offset stays
   open.

Hold switches and a wider preamp
   Two ways to make the read follow the clock's edge were tried and taken back. Switches that
   hold the taps on the input gates read 167 ps before the clock at typical, because 80 fF of
   gate behind each switch holds the tap as it was one time constant earlier. A preamp with
   9 um2 input pfets (W 18 um, L 0.5 um) read 321 ps after the clock at typical, and at slow_cold
   the slow taps no longer switched. Each tap would see about 76 fF of input gate, against about
   12 fF now, so the tap drivers must be sized with it. See doc/attempts/detector_aperture_1.md
   and _2.md.
