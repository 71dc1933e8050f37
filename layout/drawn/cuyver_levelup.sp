* vloc to vdd level shifter
.subckt cuyver_levelup in inb out vdd vss

* input pull-downs
* low-Vt, because the gates only reach 0.92 V at the slow corner
xn1 nb in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 na inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled loads
xp1 sb na vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 sa nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input-gated stack
* a vloc-level high leaves these nearly off, so the pull-downs need not overpower the loads
xp3 nb in sb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 na inb sa vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* taken from nb so that a rising in reaches out through one pull-down and one inverter
xn5 out nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp5 out nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cuyver_levelup
