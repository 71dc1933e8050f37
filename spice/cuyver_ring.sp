* current-steering starved ring with nand start, unstarved launch and dummy sink
.subckt cuyver_ring en ibias tap tapb dtap clk vloc vdet vdd vss

* bias diode
* the stage sources mirror it 5:4, so that the ring meets its period with the wire of the
* drawn stages; long devices, since their mismatch sets the period difference of the two rings
* wide, because at slow_cold the sources' drains sit near 0.12 V, under vdsat: at w=10 they gave
* 22% less than the ratio there and the period followed their drains, not the current (Tfast
* 3.13 ns, and S 0.65 with the reference mirror 14% higher to bring it under 3 ns); at w=20
* the first cycles after a start settled slower and moved the tap-to-clock delay at the
* deciding read by 3.2 ps
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=8 ad=3.25 as=3.25 pd=22.98 ps=22.98

* steering bias
* vst sits about 0.1 V under vloc, a fixed fraction of vloc from the divider and a part that
* follows the ring current through xnk. A drop made only from the ring current (20 kohm and half
* the current) moved vst with the current and pushed S to 1.4 at fast_hot, and a drop made only
* from the divider gave S of 0.48 at slow_cold
xrs vloc vst vss sky130_fd_pr__res_high_po_0p35 l=20
xrd vst vss vss sky130_fd_pr__res_high_po_0p35 l=475
xnk vst ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8 ad=1.02 as=1.02 pd=7.58 ps=7.58

* start stage, nand of en and the last stage
* en cuts the discharge branch, so a stopped ring still draws the stage current through the
* steering device
xs0pa s0 en vloc vloc sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
xs0pb s0 s2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
xs0ne s0 en m0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0ni m0 s2 c0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0nt vloc vst c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs0ns c0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=2.03 as=4.06 pd=14.58 ps=28.58

* launch
* the first fall of s0 goes through this unstarved pair while en is high and enl, en delayed
* and inverted by three gates, has not yet fallen; the pulse ends about 0.5 ns before s2 falls
* and s0 must rise again, so the running cycles stay starved
xe1 en e1 vloc vss cuyver_ring_buf
xe2 e1 e2 vloc vss cuyver_ring_buf
xe3 e2 enl vloc vss cuyver_ring_buf
xs0nl s0 en ml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0nm ml enl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starved stages
xs1 s0 s1 ibias vst vloc vss cuyver_ring_stage
xs2 s1 s2 ibias vst vloc vss cuyver_ring_stage

* sense reference
* the stage nodes fall only to the level of the stages' source nodes, about 0.3 V at fast_hot
* and 0.1 V at slow_cold, and at fast_hot with the lowest codes s1 swings only between 0.53 and
* 1.03 V; a sense nfet with its source on vss could not turn off there, and both clocks stopped,
* so its source sits on ks, a copy of a steering device at the stages' current density
xkt vloc vst ks vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the sink carries the charge that the sense node drops into ks each cycle, some 3 uA at the
* fastest codes, so it takes about 8 uA; at 2.5 uA ks ran up and the rings stopped
xks ks ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=8 ad=2.44 as=2.44 pd=17.38 ps=17.38
xck ks vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* taps and detector clock
* both come from s1 through unstarved gates, and the first edge of s1 is the rise of an
* unstarved pull-up just after the launch; s1 rests low, so a stopped ring leaves tap high and
* dtap high, where the detector idles, and a stopped slow ring reads "leads"
* the clock and the taps take the same number of gates from a, and the clock's lag behind the
* tap crossing, tapb one gate after tap, with the detector's aperture makes the stop-path offset
xbs s1 x ks vloc vss cuyver_ring_sense
xbx1 x xb vloc vss cuyver_ring_buf
xbx2 xb a vloc vss cuyver_ring_inv
xbt1 a d vloc vss cuyver_ring_inv
* the tap drivers draw on the detectors' supply: the detector reading this ring's taps is
* clocked by the other ring, and its kickback, drawn from this ring's vloc, moved this ring's
* period with the phase between the rings
xbt2 d tap vdet vss cuyver_ring_tap
xbt3 tap tapb vdet vss cuyver_ring_drv
xbc a r vloc vss cuyver_ring_inv
xbd r dtap vloc vss cuyver_ring_clock

* clock to the controller
* the level-up takes its own pair of inverters from d, not the taps: the detector's kickback on
* the taps moved their edges by tens of ps with the phase between the rings, and the clock's
* periods over a short window then read up to 12% away from the ring's
xbl1 d l vloc vss cuyver_ring_buf
xbl2 l lb vloc vss cuyver_ring_buf
xlu l lb clk vdd vss cuyver_levelup

* dummy sink
* draws while the ring stops what its switching draws while it runs, which grows with vloc and
* falling thresholds, so a short lvt device with its gate on vloc follows it over corners; it is
* kept off the bias diode, because a mirror there pulled the ring's bias down 22 mV when its drain
* fell at ring start, and the period then drifted through the conversion
xdi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds vloc enb dsk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdk dsk vloc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.87 l=0.5 ad=0.25 as=0.25 pd=2.32 ps=2.32

* charge balance for the bias
* the starving sources sit nearer saturation while the ring runs and give back gate charge,
* which raised ibias 3 to 7 mV at each start and took some 100 ns to settle, so the periods
* drifted by 2% through a conversion; this device goes from saturation into triode as the ring
* starts and takes that charge back; at 6.2 um, scaled with the 14/8 sources, Tslow - Tfast fell
* by 7% over the first 150 ns at typical, and at 4.4 um it stays within 3%
xcp enb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8 ad=1.28 as=1.28 pd=9.38 ps=9.38

* estimated wire loads
cw1 tap vss 2f
cw2 tapb vss 2f
cw3 dtap vss 3f
cw4 en vss 3f
cw5 s0 vss 2.5f
cw6 s1 vss 2.5f
cw7 s2 vss 2.5f
cw8 c0 vss 2f
cw9 x vss 1f
cw10 xb vss 1.5f
cw11 ks vss 1f
.ends cuyver_ring

* the source drain is shared by two fingers, so it carries half the junction of its source side
.subckt cuyver_ring_stage in out vbn vst vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.31 as=1.31 pd=9.58 ps=9.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt vloc vst c vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 ad=0.23 as=0.23 pd=2.18 ps=2.18
xns c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=2.03 as=4.06 pd=14.58 ps=28.58

* estimated wire load
cw c vss 2f
.ends cuyver_ring_stage

.subckt cuyver_ring_buf in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cuyver_ring_buf

* between ks and vloc it trips near the middle of the ring's swing at every corner; it drives
* only one small inverter, since every femtofarad here is charge into ks
* from 0.75 to 3 um of nfet and 1 to 2 um of pfet both rings ran at every corner and crossing
.subckt cuyver_ring_sense in out ks vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn out in ks vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends cuyver_ring_sense

.subckt cuyver_ring_inv in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cuyver_ring_inv

* wide nfet for the falling tap, the edge that the first reading compares
.subckt cuyver_ring_tap in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cuyver_ring_tap

.subckt cuyver_ring_clock in out vloc vss
* the detector evaluates while dtap is low, so the falling edge is the one that counts: a wide
* nfet for it, about 50 fF with the detector and the wire, and a weaker pfet whose late rise
* lengthens the low phase where the ring leaves a high for only a quarter of the period
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cuyver_ring_clock

.subckt cuyver_ring_drv in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cuyver_ring_drv
