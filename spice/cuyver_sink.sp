* dummy sink for the detectors' supply, steered by the ring's enable
* it draws while its ring stops what the detector clocked by that ring and the ring's tap drivers
* draw while it runs, mirrored from that ring's bias diode, since both charges come once a ring
* period
.subckt cuyver_sink en ibias vsup vdd vss

xi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steered to vdd while the ring runs, so the sink never leaves saturation and gives no gate
* charge back to the ring's bias
xs vsup enb k vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr vdd en k vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 3.1 times the ring current: one detector drew 26 uA at typical with the ring at 12 uA, and
* the tap drivers about 10 uA more
xk1 k ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
xk2 k ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends cuyver_sink
