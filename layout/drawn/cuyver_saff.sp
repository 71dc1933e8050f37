* pmos preamp, strongarm latch and nand sr latch
.subckt cuyver_saff clk inp inn clr hit vloc vdd vss

* clear to vloc level
xn20 clrb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp20 clrb clr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* evaluation window
* d1 is high while clk is low; stop falls three gates after clk falls, through the long pfet,
* and rises again two gates after clk rises
* clk sees the preamp's tail and resets, this inverter and the nand, about 50 fF; the taps see
* one input pfet each, about 12 fF
xn30 d1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp30 d1 clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* d2 = nand(clk, clrb), so clear holds stop low and the latch in precharge
* the long pfet sets the window, which outlasts the set-reset latch taking the decision at every
* corner
xn32 d2 clk m32 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn31 m32 clrb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp32 d2 clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp31 d2 clrb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn33 stop d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp33 stop d2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp
* the slow taps cross at 0.15 to 0.29 V, where an nfet pair is off, so a pfet pair reads them and
* charges fa and fb from ground while clk is low; the latch's pair then turns on from the side
* whose tap is lower
* the detector evaluates while clk is low so that these pfets can take it on their gates, with
* no gate between the clock's edge and the read
xp40 ptail clk vloc vloc sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp41 fa inn ptail vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp42 fb inp ptail vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn41 fa clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn42 fb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* foot
* stop opens it at the end of the window, so the precharge never fights the pair; the clock needs
* no device here, since the preamp holds fa and fb at ground while clk is high
xn9 tail stop vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch pair, driven by the preamp
* fa rises first when inp is above inn, so it pulls dp and lag
xn1 dp fa tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 dn fb tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative pair
xn3 lag lead dp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 lead lag dn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 lag lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 lead lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge after the window
xp5 lag stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 lead stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 dp stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 dn stop vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is high
* the pair carries no current then, so these may stay on until d1 rises; they also precharge the
* latch when clk rises before the window has ended, and lag and lead carry the set-reset latch,
* about 25 fF each, so theirs are wide
xp15 lag d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp16 lead d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp21 dp d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp22 dn d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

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

* direct pull-downs
* each output's fall pulls the far side of the latch down through an inverter while its nand
* raises the near side, so q and qb switch together; at slow_cold the nand's second gate took
* 0.2 ns, and the level-up waits for both
xp17 la lead vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn17 la lead vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp18 lb lag vloc vloc sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn18 lb lag vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn16 qb la vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn19 q lb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear to leads
* pulls qb low, and q follows through the nand; xn15, held off, gives q the same load
xn14 qb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn15 q vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output to vdd
xup q qb hit vdd vss cuyver_levelup
.ends cuyver_saff
