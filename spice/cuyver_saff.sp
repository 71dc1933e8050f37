* strongarm detector with nand sr latch
.subckt cuyver_saff clk inp inn clr hit vloc vdd vss

* clear to vloc level
xn20 clrb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp20 clrb clr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* clear opens the foot so no evaluation runs while the latch is forced to leads
xn0 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn9 foot clrb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
xn1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pair
xn3 lag lead dp vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 lead lag dn vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 lag lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 lead lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* outputs at 1.0 um, because 0.42 um left them short of vloc after a 1.15 ns low phase at 0.92 V
* still too weak at slow_cold, where the ring clock is low only 0.9 ns: the last winner stays
* low and the latch keeps its decision
xp5 lag clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 lead clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 dp clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp8 dn clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp15 lag clrb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp16 lead clrb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set side, q = nand(lead, qb)
* wide pull-up, since it carries the decision into the level-up
xp10 q lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp11 q qb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn10 q lead s1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 s1 qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset side, qb = nand(lag, q)
xp12 qb lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp13 qb q vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn12 qb lag s2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn13 s2 q vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clear to leads
* pulls qb low, and q follows through the nand
xn14 qb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output to vdd
xup q qb hit vdd vss cuyver_levelup
.ends cuyver_saff
