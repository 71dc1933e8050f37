* strongarm detector with pmos inputs and nor sr latch
.subckt cuyver_saff clk inp inn clr hit vloc vdd vss

* evaluation pulse
* the latch evaluates from the clock's rise (d1 falls) until d2 rises, and is discharged for
* the rest of the period, because the ring's clock rises and falls slowly and its low phase
* is short at some corners
* d1 = nor(clk, clr), so clear holds the latch discharged
* skewed to a strong pull-down, so that evaluation starts early on the clock's slow rise
xn30 d1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn31 d1 clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp30 d1 clk m30 vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp31 m30 clr vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the weak long pfet sets the pulse width, which outlasts the set-reset latch taking the
* decision at every corner; two inverters square it, so that the tail is off before the
* discharge starts
xn32 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp32 d2 d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn33 d3 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp33 d3 d2 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn34 stop d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp34 stop d3 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
xp0 t1 d1 vloc vloc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp9 tail stop t1 vloc sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* pmos, because the slow taps cross low in their swing, where an nfet pair is off; the area
* sets the pair's own mismatch
xp1 dp inp tail vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 dn inn tail vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
xp3 lead lag dp vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 lag lead dn vloc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 lead lag vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4 lag lead vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* discharge after the pulse
xn5 lag stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn6 lead stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn7 dp stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn8 dn stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keepers while the clock is low
* stop falls four gates after the clock does, and the tail leaks into the input side while
* the clock is low; these hold all four nodes low until the next rise
xn15 lag d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn16 lead d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn18 dp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn19 dn d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set side, q = nor(lag, qb)
xn10 q lag vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn11 q qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp10 s1 qb vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp11 q lag s1 vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* reset side, qb = nor(lead, q)
xn12 qb lead vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn13 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp12 s2 q vloc vloc sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp13 qb lead s2 vloc sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58

* clear to leads
* pulls qb low, and q rises through the nor; the device held off on q balances its load
xn14 qb clr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn17 q vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output to vdd
xup q qb hit vdd vss cuyver_levelup
.ends cuyver_saff
