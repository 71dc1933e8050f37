* strongarm detector with nand sr latch
.subckt cuyver_saff clk inp inn clr hit vloc vdd vss

* clear to vloc level
xn20 clrb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp20 clrb clr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* evaluation pulse
* the latch evaluates from the clock's rise until stop falls three gates later and precharges
* for the rest of the period, because the ring's clock is low for only 0.5 to 0.8 ns and rises
* and falls over about 0.8 ns
* the ring's clock sees this nor, the tail and the two keepers, about 12 fF as in the first
* circuit; the taps see only the input pair, about 3 fF each
* d1 = nor(clk, clr), so clear holds the latch in precharge
xn30 d1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn31 d1 clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp30 d1 clk m30 vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp31 m30 clr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* the long pfet sets the pulse width, about 0.6 ns at typical, which outlasts the set-reset
* latch taking the decision at every corner
xn32 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp32 d2 d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn33 stop d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp33 stop d2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* gated by the ring's clock itself, because a two-inverter buffer at this supply added 0.3 ns
* stop opens the foot at the end of the pulse, so the precharge never fights the tail
xn0 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn9 foot stop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
xn1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pair
xn3 lag lead dp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 lead lag dn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 lag lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 lead lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge after the pulse
xp5 lag stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 lead stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 dp stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 dn stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keepers while the clock is low
* stop rises again three gates after the clock falls; these small devices hold the outputs
* high from then until the next rise
xp15 lag clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp16 lead clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set side, q = nand(lead, qb)
* wide pull-up, since it carries the decision into the level-up
xp10 q lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp11 q qb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn10 q lead s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 s1 qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset side, qb = nand(lag, q)
xp12 qb lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp13 qb q vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn12 qb lag s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn13 s2 q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clear to leads
* pulls qb low, and q follows through the nand
xn14 qb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output to vdd
xup q qb hit vdd vss cuyver_levelup
.ends cuyver_saff
