cuyver_saff decision time from the clock edge to hit, input differences of 10, 50 and 200 mV, and clear
.include spice/cuyver_saff.sp
.include spice/cuyver_levelup.sp

* local supply at the low end for the slow corner and the high end for the fast one
.param vloc = {vdd < 1.75 ? 0.92 : (vdd > 1.9 ? 1.08 : 1.0)}
.csparam vloc = {vloc}
.csparam vmid = {vdd/2}

* input crossing times
* the 100 ps ramps cross this far ahead of the clock edge, so the difference at the edge is as named
.param x1 = {3.35n - 0.2*50p/vloc}
.param x2 = {5.65n - 0.01*50p/vloc}
.param x3 = {7.95n - 0.01*50p/vloc}
.param x4 = {10.25n - 0.05*50p/vloc}
.param x5 = {12.55n - 0.05*50p/vloc}
.param x6 = {14.85n - 0.2*50p/vloc}

xdut clk inp inn clr hit vloc vdd 0 cuyver_saff
vdd vdd 0 {vdd}
vloc vloc 0 {vloc}
* one flip-flop input and wire
cload hit 0 10f

* clock edges at 1.05 ns and every 2.3 ns after
vclk clk 0 pulse(0 {vloc} 1n 100p 100p 1.05n 2.3n)
vclr clr 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)

* lags at the first edge under clear, then lags and leads by turns
vinp inp 0 pwl(0 {vloc} 2.45n {vloc} 2.55n 0
+ {x1-50p} 0 {x1+50p} {vloc} {x2-50p} {vloc} {x2+50p} 0
+ {x3-50p} 0 {x3+50p} {vloc} {x4-50p} {vloc} {x4+50p} 0
+ {x5-50p} 0 {x5+50p} {vloc} {x6-50p} {vloc} {x6+50p} 0)
vinn inn 0 pwl(0 0 2.45n 0 2.55n {vloc}
+ {x1-50p} {vloc} {x1+50p} 0 {x2-50p} 0 {x2+50p} {vloc}
+ {x3-50p} {vloc} {x3+50p} 0 {x4-50p} 0 {x4+50p} {vloc}
+ {x5-50p} {vloc} {x5+50p} 0 {x6-50p} 0 {x6+50p} {vloc})

.control
set num_threads=1
save v(clk) v(hit) i(vloc) i(vdd)
* the step limit avoids a timestep-too-small stop where input and clock breakpoints lie a few ps apart
tran 1p 17n 0 5p

* clear
meas tran hit_clr find v(hit) at=2.2n
meas tran hit_rel find v(hit) at=3.3n
let hit_while_clr = hit_clr gt vmid
let hit_after_clr = hit_rel gt vmid
print hit_while_clr
print hit_after_clr

* decisions
meas tran lag_200 trig v(clk) val=$&const.vloc/2 rise=2 targ v(hit) val=$&vmid fall=1
meas tran lead_10 trig v(clk) val=$&const.vloc/2 rise=3 targ v(hit) val=$&vmid rise=1
meas tran lag_10 trig v(clk) val=$&const.vloc/2 rise=4 targ v(hit) val=$&vmid fall=2
meas tran lead_50 trig v(clk) val=$&const.vloc/2 rise=5 targ v(hit) val=$&vmid rise=2
meas tran lag_50 trig v(clk) val=$&const.vloc/2 rise=6 targ v(hit) val=$&vmid fall=3
meas tran lead_200 trig v(clk) val=$&const.vloc/2 rise=7 targ v(hit) val=$&vmid rise=3
let decision_10mv_ns = max(lag_10, lead_10) * 1e9
let decision_50mv_ns = max(lag_50, lead_50) * 1e9
let decision_200mv_ns = max(lag_200, lead_200) * 1e9
let decision_ns = max(decision_10mv_ns, max(decision_50mv_ns, decision_200mv_ns))
print decision_10mv_ns
print decision_50mv_ns
print decision_200mv_ns
print decision_ns
.endc
.end
