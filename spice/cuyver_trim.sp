* ring bias currents: base plus a 6-bit fine and a 3-bit coarse binary dac for each ring
.subckt cuyver_trim iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 islow ifast vdd vss

* every current is a count of copies of one pmos stack (lvt, w=2.4, two l=20 in series) or
* of the fine unit, each copy its own device, so that every ratio holds over the corners
* narrower coarse units and a dac reference mirrored from iref let the coarse step and the unit
* drift 15 to 27% against the ring current, and the models shift a device's threshold over the
* corners by an amount that follows its whole width, so multi-finger stacks lose their ratios
* lvt pmos throughout: a regular pmos diode needed 1.56 V here and left the nmos in triode
* at 1.71 V, so the ring currents followed vdd

* reference diode
* iref arrives at 10 uA; four copies of the base branch's nmos
* long, since they set every current of both rings: at w=1 l=2 the slow ring's period at a
* fixed code spread by 5.1% over ten mismatch samples, and the trim step with it, against 3.3%
xnr0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* base branch, about 2.8 uA into a diode of six stacks
* a 0.46 um nmos under the base diode let the ring currents move 15% either way over the
* corners, against 2% with copies of the reference device
xnb vpb iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0a vpb vpb pb0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb0b pb0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb1a vpb vpb pb1_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb1b pb1_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb2a vpb vpb pb2_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb2b pb2_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb3a vpb vpb pb3_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb3b pb3_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb4a vpb vpb pb4_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb4b pb4_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb5a vpb vpb pb5_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb5b pb5_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38

* dac branch, one base stack divided by four into a diode of eleven fine units
* with ten, the carries over mismatch reached 3.09 ps once the stage sources were widened
xpra nr vpb pr_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xprb pr_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnd0 nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xnd1 nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xnd2 nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xnd3 nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xnu vpu nr vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu0a vpu vpu pu0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu0b pu0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu1a vpu vpu pu1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu1b pu1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu2a vpu vpu pu2_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu2b pu2_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu3a vpu vpu pu3_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu3b pu3_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu4a vpu vpu pu4_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu4b pu4_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu5a vpu vpu pu5_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu5b pu5_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu6a vpu vpu pu6_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu6b pu6_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu7a vpu vpu pu7_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu7b pu7_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu8a vpu vpu pu8_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu8b pu8_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu9a vpu vpu pu9_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu9b pu9_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu10a vpu vpu pu10_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xpu10b pu10_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* slow ring, fine code trimmed, coarse code held at mid (4)
* 20 base stacks, 4 coarse and 32 fine units give about 10.3 uA at mid code
xsb0a islow vpb sb0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb0b sb0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb1a islow vpb sb1_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb1b sb1_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb2a islow vpb sb2_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb2b sb2_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb3a islow vpb sb3_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb3b sb3_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb4a islow vpb sb4_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb4b sb4_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb5a islow vpb sb5_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb5b sb5_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb6a islow vpb sb6_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb6b sb6_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb7a islow vpb sb7_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb7b sb7_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb8a islow vpb sb8_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb8b sb8_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb9a islow vpb sb9_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb9b sb9_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb10a islow vpb sb10_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb10b sb10_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb11a islow vpb sb11_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb11b sb11_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb12a islow vpb sb12_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb12b sb12_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb13a islow vpb sb13_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb13b sb13_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb14a islow vpb sb14_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb14b sb14_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb15a islow vpb sb15_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb15b sb15_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb16a islow vpb sb16_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb16b sb16_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb17a islow vpb sb17_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb17b sb17_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb18a islow vpb sb18_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb18b sb18_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb19a islow vpb sb19_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsb19b sb19_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsdac trim0 trim1 trim2 trim3 trim4 trim5 vss vss vdd vpb vpu islow vdd vss cuyver_trim_dac

* fast ring, coarse code from the tester, fine code held at 41
* nine units above the slow ring's mid code set the nominal lsb
xfb0a ifast vpb fb0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb0b fb0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb1a ifast vpb fb1_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb1b fb1_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb2a ifast vpb fb2_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb2b fb2_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb3a ifast vpb fb3_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb3b fb3_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb4a ifast vpb fb4_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb4b fb4_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb5a ifast vpb fb5_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb5b fb5_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb6a ifast vpb fb6_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb6b fb6_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb7a ifast vpb fb7_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb7b fb7_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb8a ifast vpb fb8_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb8b fb8_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb9a ifast vpb fb9_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb9b fb9_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb10a ifast vpb fb10_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb10b fb10_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb11a ifast vpb fb11_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb11b fb11_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb12a ifast vpb fb12_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb12b fb12_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb13a ifast vpb fb13_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb13b fb13_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb14a ifast vpb fb14_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb14b fb14_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb15a ifast vpb fb15_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb15b fb15_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb16a ifast vpb fb16_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb16b fb16_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb17a ifast vpb fb17_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb17b fb17_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb18a ifast vpb fb18_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb18b fb18_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb19a ifast vpb fb19_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfb19b fb19_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xfdac vdd vss vss vdd vss vdd trim_fast0 trim_fast1 trim_fast2 vpb vpu ifast vdd vss cuyver_trim_dac
.ends cuyver_trim

* binary dac for one ring, each weight behind an nmos switch on its bit
* fine weights of 2 to 32 fingers moved the 31 to 32 step to 1.38 units at slow_cold and 0.77
* at fast_hot, so every unit is its own stack
* the fine unit is long and narrow so that it works in strong inversion at 12 nA, where its
* current mismatch is about 1.4%, against 7% for a 2/4 unit in weak inversion; it is 0.45 um
* wide, since at 0.42 um the finger width of a multi-finger stack rounded below the model's bin
* lvt switches: regular nmos dropped 0.67 V under the coarse weight at slow_cold, with their
* source on the ring's diode at 0.74 V, and left the coarse stacks in triode
.subckt cuyver_trim_dac b0 b1 b2 b3 b4 b5 c0 c1 c2 vpb vpu out vdd vss

* coarse weights, one base stack (about 44 fine units) a unit
xt0 e0 c0 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv0_0a e0 vpb v0_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv0_0b v0_0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xt1 e1 c1 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv1_0a e1 vpb v1_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv1_0b v1_0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv1_1a e1 vpb v1_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv1_1b v1_1_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xt2 e2 c2 out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2_0a e2 vpb v2_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_0b v2_0_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_1a e2 vpb v2_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_1b v2_1_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_2a e2 vpb v2_2_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_2b v2_2_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_3a e2 vpb v2_3_m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38
xv2_3b v2_3_m vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=20 ad=0.696 as=0.696 pd=5.38 ps=5.38

* fine weights
xs0 d0 b0 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0_0a d0 vpu u0_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu0_0b u0_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xs1 d1 b1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_0a d1 vpu u1_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu1_0b u1_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu1_1a d1 vpu u1_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu1_1b u1_1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xs2 d2 b2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_0a d2 vpu u2_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_0b u2_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_1a d2 vpu u2_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_1b u2_1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_2a d2 vpu u2_2_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_2b u2_2_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_3a d2 vpu u2_3_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu2_3b u2_3_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xs3 d3 b3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_0a d3 vpu u3_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_0b u3_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_1a d3 vpu u3_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_1b u3_1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_2a d3 vpu u3_2_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_2b u3_2_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_3a d3 vpu u3_3_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_3b u3_3_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_4a d3 vpu u3_4_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_4b u3_4_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_5a d3 vpu u3_5_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_5b u3_5_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_6a d3 vpu u3_6_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_6b u3_6_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_7a d3 vpu u3_7_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu3_7b u3_7_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xs4 d4 b4 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_0a d4 vpu u4_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_0b u4_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_1a d4 vpu u4_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_1b u4_1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_2a d4 vpu u4_2_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_2b u4_2_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_3a d4 vpu u4_3_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_3b u4_3_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_4a d4 vpu u4_4_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_4b u4_4_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_5a d4 vpu u4_5_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_5b u4_5_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_6a d4 vpu u4_6_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_6b u4_6_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_7a d4 vpu u4_7_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_7b u4_7_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_8a d4 vpu u4_8_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_8b u4_8_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_9a d4 vpu u4_9_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_9b u4_9_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_10a d4 vpu u4_10_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_10b u4_10_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_11a d4 vpu u4_11_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_11b u4_11_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_12a d4 vpu u4_12_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_12b u4_12_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_13a d4 vpu u4_13_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_13b u4_13_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_14a d4 vpu u4_14_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_14b u4_14_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_15a d4 vpu u4_15_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu4_15b u4_15_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xs5 d5 b5 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_0a d5 vpu u5_0_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_0b u5_0_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_1a d5 vpu u5_1_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_1b u5_1_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_2a d5 vpu u5_2_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_2b u5_2_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_3a d5 vpu u5_3_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_3b u5_3_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_4a d5 vpu u5_4_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_4b u5_4_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_5a d5 vpu u5_5_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_5b u5_5_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_6a d5 vpu u5_6_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_6b u5_6_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_7a d5 vpu u5_7_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_7b u5_7_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_8a d5 vpu u5_8_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_8b u5_8_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_9a d5 vpu u5_9_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_9b u5_9_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_10a d5 vpu u5_10_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_10b u5_10_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_11a d5 vpu u5_11_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_11b u5_11_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_12a d5 vpu u5_12_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_12b u5_12_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_13a d5 vpu u5_13_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_13b u5_13_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_14a d5 vpu u5_14_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_14b u5_14_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_15a d5 vpu u5_15_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_15b u5_15_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_16a d5 vpu u5_16_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_16b u5_16_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_17a d5 vpu u5_17_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_17b u5_17_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_18a d5 vpu u5_18_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_18b u5_18_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_19a d5 vpu u5_19_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_19b u5_19_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_20a d5 vpu u5_20_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_20b u5_20_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_21a d5 vpu u5_21_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_21b u5_21_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_22a d5 vpu u5_22_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_22b u5_22_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_23a d5 vpu u5_23_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_23b u5_23_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_24a d5 vpu u5_24_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_24b u5_24_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_25a d5 vpu u5_25_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_25b u5_25_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_26a d5 vpu u5_26_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_26b u5_26_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_27a d5 vpu u5_27_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_27b u5_27_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_28a d5 vpu u5_28_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_28b u5_28_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_29a d5 vpu u5_29_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_29b u5_29_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_30a d5 vpu u5_30_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_30b u5_30_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_31a d5 vpu u5_31_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xu5_31b u5_31_m vpu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
.ends cuyver_trim_dac
