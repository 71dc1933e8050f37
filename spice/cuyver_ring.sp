* current-steering starved ring with nand start and dummy sink
.subckt cuyver_ring en ibias tap tapb dtap clk vloc vdd vss

* bias diode
* the starving sources mirror it 1:1; the same gate steers each stage's idle current
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start stage, nand of en and the last stage
* en cuts the discharge branch, so a stopped ring still draws its stage current through the
* steering device and restarts with that node at its running level
xs0pa s0 en vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0pb s0 s2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0ne s0 en m0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0ni m0 s2 c0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0nt vloc s0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0ns c0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starved stages
xs1 s0 s1 ibias vloc vss cuyver_ring_stage
xs2 s1 s2 ibias vloc vss cuyver_ring_stage

* taps
* both taps and the detector clock come from one sense inverter on s2, which rests high, so a
* stopped ring leaves tap high and dtap low: a stopped slow ring reads "leads"
xbt1 s2 a vloc vss cuyver_ring_sense
xbt2 a tap vloc vss cuyver_ring_drv
xbt3 tap tapb vloc vss cuyver_ring_buf
xbr a r ibias vloc vss cuyver_ring_delay
xbd r dtap vloc vss cuyver_ring_clock

* clock to the controller
xlu tap tapb clk vdd vss cuyver_levelup

* dummy sink
xdi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds vloc enb dsk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdk dsk ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cw1 tap vss 2f
cw2 tapb vss 2f
cw3 dtap vss 3f
cw4 en vss 3f
.ends cuyver_ring

.subckt cuyver_ring_stage in out vbn vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt vloc out c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cuyver_ring_stage

.subckt cuyver_ring_delay in out vbn vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni out in c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt vloc out c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cuyver_ring_sense

.subckt cuyver_ring_clock in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cuyver_ring_clock

.subckt cuyver_ring_drv in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cuyver_ring_drv
