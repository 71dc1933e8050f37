* ring bias currents: base plus 6-bit binary dac for each ring
.subckt cuyver_trim iref trim0 trim1 trim2 trim3 trim4 trim5 fix0 fix1 fix2 fix3 fix4 fix5 islow ifast vdd vss

* reference diode
* iref arrives at 10 uA; long devices for matching
xnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base branch, 10 uA into the base pmos diode
* lvt pmos throughout: a regular pmos diode needed 1.56 V here and left the nmos in triode
* at 1.71 V, so the ring currents followed vdd
xnb vpb iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dac branch, about 0.26 uA into a wide diode
* two long devices in series, since the model stops at l=20
* a 2 um unit carries about 12 nA, 0.11% of the ring current at mid code, because the starved
* ring's period now follows its current nearly one for one
xnu vpu iref nu vss sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnu2 nu iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu1 vpu vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
xpu2 vpu vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
xpu3 vpu vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
xpu4 vpu vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=4 ad=3.19 as=3.19 pd=22.58 ps=22.58

* slow ring, trimmed
* base about 10.5 uA, so mid code gives about 10.8 uA
xsb islow vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.3 l=4 ad=4.15 as=4.15 pd=29.18 ps=29.18
xsdac trim0 trim1 trim2 trim3 trim4 trim5 vpu islow vdd vss cuyver_trim_dac

* fast ring, fixed code
xfb ifast vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.3 l=4 ad=4.15 as=4.15 pd=29.18 ps=29.18
xfdac fix0 fix1 fix2 fix3 fix4 fix5 vpu ifast vdd vss cuyver_trim_dac
.ends cuyver_trim

* binary-weighted dac of identical pmos units, each weight behind one pmos switch
* one unit size keeps every unit in the same model bin, so the weights stay binary
.subckt cuyver_trim_dac b0 b1 b2 b3 b4 b5 vpu out vdd vss
xi0 n0 b0 vdd vss cuyver_trim_inv
xi1 n1 b1 vdd vss cuyver_trim_inv
xi2 n2 b2 vdd vss cuyver_trim_inv
xi3 n3 b3 vdd vss cuyver_trim_inv
xi4 n4 b4 vdd vss cuyver_trim_inv
xi5 n5 b5 vdd vss cuyver_trim_inv

* weight 1
xs0 out n0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0_0 d0 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 2
xs1 out n1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1_0 d1 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_1 d1 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 4
xs2 out n2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2_0 d2 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_1 d2 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_2 d2 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_3 d2 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 8
xs3 out n3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3_0 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_1 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_2 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_3 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_4 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_5 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_6 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_7 d3 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 16
xs4 out n4 d4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xu4_0 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_1 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_2 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_3 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_4 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_5 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_6 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_7 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_8 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_9 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_10 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_11 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_12 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_13 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_14 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_15 d4 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 32
xs5 out n5 d5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xu5_0 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_1 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_2 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_3 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_4 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_5 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_6 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_7 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_8 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_9 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_10 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_11 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_12 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_13 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_14 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_15 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_16 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_17 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_18 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_19 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_20 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_21 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_22 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_23 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_24 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_25 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_26 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_27 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_28 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_29 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_30 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5_31 d5 vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cuyver_trim_dac

.subckt cuyver_trim_inv out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cuyver_trim_inv
