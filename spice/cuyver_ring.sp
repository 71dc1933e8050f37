* current-starved ring with nand start and dummy sink
.subckt cuyver_ring en ibias tap tapb dtap clk vloc vdd vss

* bias diode pair
* ibias comes in from the dac into the nmos diode; its mirror sets the pmos diode
* bias and starving devices long and in strong inversion, because their mismatch sets
* the difference of the two ring periods; the inverters are wide enough that the
* starving devices, not the inverter thresholds, set each edge
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd vbp vbp vloc vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start stage, nand of en and the last stage
xs0pa s0 en p0 vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
xs0pb s0 s2 p0 vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
xs0na s0 s2 m0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0nb m0 en n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0ps p0 vbp vloc vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0ns n0 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved inverters
xs1 s0 s1 vbp ibias vloc vss cuyver_ring_stage
xs2 s1 s2 vbp ibias vloc vss cuyver_ring_stage

* taps
* both taps come from one sharpened node, so they cross within one small inverter delay
* taken from s2, so a stopped ring leaves tap high and dtap low: a stopped slow ring reads
* "leads", and the detector does not evaluate when clr releases
xbt1 s2 a vloc vss cuyver_ring_sense
xbt2 a tap vloc vss cuyver_ring_drv
xbt3 tap tapb vloc vss cuyver_ring_buf

* detector clock, one inverter from s2, so it rises as a rises
* the taps cross about 1.5 inverters after a and the detector samples a little after its
* clock; the difference is the stop-path offset of 3 to 4 lsb, and both rings carry it
* the offset moves steeply with the sense and clock inverter widths
xbd s2 dtap vloc vss cuyver_ring_clock

* clock to the controller
xlu tap tapb clk vdd vss cuyver_levelup

* dummy sink
* draws the running current of the ring and its detector load at typical (about 45 uA)
* while the ring is stopped, so the follower current does not step
xdi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds vloc enb dsk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdk dsk ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=8 ad=6.09 as=6.09 pd=42.58 ps=42.58

* estimated wire loads
cw1 tap vss 2f
cw2 tapb vss 2f
cw3 dtap vss 3f
cw4 en vss 3f
.ends cuyver_ring

.subckt cuyver_ring_stage in out vbp vbn vloc vss
xps p vbp vloc vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi out in p vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
xni out in n vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xns n vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cuyver_ring_stage

.subckt cuyver_ring_buf in out vloc vss
* pfet three times the nfet, since the lvt pfet is the weak one at full swing
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cuyver_ring_buf

.subckt cuyver_ring_sense in out vloc vss
* nfet as wide as the pfet, so the trip point sits near half of the partial ring swing
* 1 um sets the stop-path offset: 0.84 um gave 1 lsb and 1.26 um gave 6.6 lsb
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cuyver_ring_sense

.subckt cuyver_ring_clock in out vloc vss
* drives the detector clock, about 16 fF with its wire, trip point near half the ring swing
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cuyver_ring_clock

.subckt cuyver_ring_drv in out vloc vss
xp out in vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.73 as=0.73 pd=5.62 ps=5.62
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cuyver_ring_drv
