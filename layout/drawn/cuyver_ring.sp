* current-steering starved ring with nand start and dummy sink
.subckt cuyver_ring en ibias tap tapb dtap clk vloc vdet vdd vss

* bias diode
* every starving source mirrors it 1:1; long devices, since their mismatch sets the period
* difference of the two rings
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering bias
* half the ring current through 20 kohm puts it about 0.1 V under vloc, so it follows vloc over
* corners: each stage switch takes the current once its input is near the top, and the source
* drain moves by only that much when the current changes branch
xrs vloc vst vss sky130_fd_pr__res_high_po_0p35 l=20
xnk vst ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start stage, nand of en and the last stage
* en cuts the discharge branch, so a stopped ring still draws the stage current through the
* steering device
xs0pa s0 en vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0pb s0 s2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0ne s0 en m0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0ni m0 s2 c0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0nt vloc vst c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xs0ns c0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starved stages
xs1 s0 s1 ibias vst vloc vss cuyver_ring_stage
xs2 s1 s2 ibias vst vloc vss cuyver_ring_stage

* taps
* both taps and the detector clock come from one sense inverter on s2, which rests high, so a
* stopped ring leaves tap high and dtap high, where the detector idles: a stopped slow ring reads
* "leads"
* the taps pass a starved stage at four times the ring current and two inverters, and the clock
* a starved stage at the ring current and two inverters, so the clock lags the taps by a delay
* that follows the ring's stage delay; the detector reads the taps on the clock's fall
xbt1 s2 a vloc vss cuyver_ring_sense
xbq a q ibias vst vloc vss cuyver_ring_delay
xbq1 q d vloc vss cuyver_ring_buf
* the tap drivers draw on the detectors' supply: the detector reading this ring's taps is
* clocked by the other ring, and its kickback, drawn from this ring's vloc, moved this ring's
* period with the phase between the rings
xbt2 d tap vdet vss cuyver_ring_drv
xbt3 tap tapb vdet vss cuyver_ring_buf
xbc a c ibias vst vloc vss cuyver_ring_clock_delay
xbr c r vloc vss cuyver_ring_drv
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
* starts and takes that charge back; its own charge grows at fast_hot while the sources' falls,
* so it is sized for the smallest worst case over the corners, about 2.5 mV
xcp enb ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8 ad=1.02 as=1.02 pd=7.58 ps=7.58

* estimated wire loads
cw1 tap vss 2f
cw2 tapb vss 2f
cw3 dtap vss 3f
cw4 en vss 3f
.ends cuyver_ring

.subckt cuyver_ring_stage in out vbn vst vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt vloc vst c vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xns c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cuyver_ring_stage

.subckt cuyver_ring_delay in out vbn vst vloc vss
* no steering device, so the stage draws current only while it switches; its source drain rests
* at vss, and the narrow input device sets the fall that a steered source held near 0.08 V gave
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xns1 c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns2 c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns3 c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns4 c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cuyver_ring_delay

.subckt cuyver_ring_buf in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cuyver_ring_buf

.subckt cuyver_ring_sense in out vloc vss
* strong pfet, so it trips near the ring's own pfet threshold: at fast_hot the ring nodes swing
* only from about 0.5 V to vloc
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cuyver_ring_sense

.subckt cuyver_ring_clock_delay in out vbn vst vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt vloc vst c vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cuyver_ring_clock_delay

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
