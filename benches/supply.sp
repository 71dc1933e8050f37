cuyver local supplies with both rings stopped and running, their steps, and the detectors' delay change
xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core

vsrc vsrc 0 {vdd}
rsup vsrc vdd 1
vref vrefs 0 1.605
rref vrefs vref 1k
iref vdd iref 10u

* mid trim code, then the fast ring's code 41 for the delay run
.param bit0=0 bit3=0
vtrim0 trim0 0 {bit0 * vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {bit3 * vdd}
vtrim4 trim4 0 0
vtrim5 trims5 0 {vdd}
rtrim5 trims5 trim5 1k

* mid coarse code of the fast ring
vtrimf0 trim_fast0 0 0
vtrimf1 trim_fast1 0 0
vtrimf2 trimfs2 0 {vdd}
rtrimf2 trimfs2 trim_fast2 1k

* both rings start at 40 ns
ven ens 0 pwl(0 0 40n 0 40.1n {vdd})
ren ens en 1k
vclr clr 0 0
cs clk_slow 0 10f
cf clk_fast 0 10f
ch hit 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vloc_slow) v(vloc_fast) v(vloc_det)
tran 50p 120n
wrdata vloc.txt v(vloc_slow) v(vloc_fast) v(vloc_det)
meas tran slow_stopped avg v(vloc_slow) from=20n to=40n
meas tran slow_running avg v(vloc_slow) from=80n to=120n
meas tran fast_stopped avg v(vloc_fast) from=20n to=40n
meas tran fast_running avg v(vloc_fast) from=80n to=120n
meas tran det_stopped avg v(vloc_det) from=20n to=40n
meas tran det_running avg v(vloc_det) from=80n to=120n
let slow_step = (slow_running - slow_stopped) * 1000
let fast_step = (fast_running - fast_stopped) * 1000
let det_step = (det_running - det_stopped) * 1000
print slow_running fast_running det_running slow_step fast_step det_step

* the lowest of the three running levels for headroom, and the rings' own for the rest,
* since the budget's upper end and the step are set by the periods
let low = (slow_running + fast_running - abs(slow_running - fast_running)) / 2
let vloc_running_v = (low + det_running - abs(low - det_running)) / 2
let vloc_running_high_v = (slow_running + fast_running + abs(slow_running - fast_running)) / 2
let margin = abs(slow_step) - abs(fast_step)
let slow_larger = (margin + abs(margin)) / (2 * abs(margin) + 1e-12)
let vloc_step_mv = slow_larger * slow_step + (1 - slow_larger) * fast_step
print vloc_running_v vloc_running_high_v vloc_step_mv

* the detectors' supply rises while the rings stop, since only its bleed is left
let vloc_det_high_v = (det_stopped + det_running + abs(det_stopped - det_running)) / 2
print vloc_det_high_v

* delay run
* the detector's kickback moves the tap crossing with the phase of the fast clock, so the rings
* run at equal periods, where that phase stays at the one of a zero interval, and only the
* supplies' settling is left between the first and the late cycles; bench_supply reads the file
alterparam bit0=1
alterparam bit3=1
reset
save v(xcore.stap) v(xcore.stapb) v(xcore.fdtap) v(clk_slow) v(clk_fast) v(vloc_fast)
tran 5p 120n
wrdata delays.txt v(xcore.stap) v(xcore.stapb) v(xcore.fdtap) v(clk_slow) v(clk_fast) v(vloc_fast)
.endc
.end
