* vernier core: local supplies, trim, two rings, detector and its dummy
.include cuyver_supply.sp
.include cuyver_sink.sp
.include cuyver_trim.sp
.include cuyver_ring.sp
.include cuyver_saff.sp
.include cuyver_levelup.sp

.subckt cuyver_core en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd vss

* local supplies
* each ring and the detectors draw on their own follower: on one shared vloc each ring's
* edges moved the other's period, and the detectors' charge, which depends on the phase
* between the rings, moved both, so the difference of the periods changed by up to 20%
xsups vref vloc_slow vdd vss cuyver_supply
xsupf vref vloc_fast vdd vss cuyver_supply
xsupd vref vloc_det vdd vss cuyver_supply

* decoupling, 25 um cells of 1.25 pF
xcs1 vloc_slow vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs2 vloc_slow vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs3 vloc_slow vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd1 vloc_det vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd2 vloc_det vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf1 vloc_fast vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 vloc_fast vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf3 vloc_fast vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* the detectors' dummy sinks, one for each ring
xkds en_slow vloc_det vdd vss cuyver_sink
xkdf en_fast vloc_det vdd vss cuyver_sink

* bias and trim
* the fast dac is tied to code 41, nine steps above mid code, which sets the nominal lsb
xtrim iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss vss vdd vss vdd islow ifast vdd vss cuyver_trim

* rings, one subcircuit twice
xslow en_slow islow stap stapb sdtap clk_slow vloc_slow vloc_det vdd vss cuyver_ring
xfast en_fast ifast ftap ftapb fdtap clk_fast vloc_fast vloc_det vdd vss cuyver_ring

* detector, clocked by the fast ring, reading the slow taps
* tapb against tap, because the clock rises as tap falls
xdet fdtap stapb stap clr hit vloc_det vdd vss cuyver_saff

* mirrored dummy, so the slow ring carries the same clock load and the fast ring the same taps
xdum sdtap ftapb ftap clr hitd vloc_det vdd vss cuyver_saff

* estimated wire loads
cw1 stap vss 4f
cw2 stapb vss 4f
cw3 ftap vss 4f
cw4 ftapb vss 4f
cw5 fdtap vss 4f
cw6 sdtap vss 4f
cw7 hit vss 5f
cw8 hitd vss 5f
cw9 islow vss 5f
cw10 ifast vss 5f
.ends cuyver_core
