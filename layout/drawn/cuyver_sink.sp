* dummy sink for the detectors' supply, cut by a ring's enable
* it draws while its ring stops what the detector clocked by that ring and the ring's tap drivers
* draw while it runs, mostly crossover current, which a short lvt device with its gate on the
* supply follows over corners
.subckt cuyver_sink en vsup vdd vss

xi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs vsup enb k vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk k vsup vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
.ends cuyver_sink
