both rings of the drawn core running at mid trim code, their periods and the local supply
xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core

vsrc vsrc 0 {vdd}
rsup vsrc vdd 1
vref vrefs 0 1.605
rref vrefs vref 1k
iref vdd iref 10u

* mid trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trims5 0 {vdd}
rtrim5 trims5 trim5 1k

* mid coarse code of the fast ring
vtrimf0 trim_fast0 0 0
vtrimf1 trim_fast1 0 0
vtrimf2 trimfs2 0 {vdd}
rtrimf2 trimfs2 trim_fast2 1k

* both rings start at 20 ns
ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren ens en 1k
vclr clr 0 0
cs clk_slow 0 10f
cf clk_fast 0 10f
ch hit 0 10f

.control
set num_threads=1
save v(clk_slow) v(clk_fast) v(vloc_slow) v(vloc_fast)
tran 20p 100n

* 12 cycles from the sixth rising edge
meas tran slow_6 when v(clk_slow)=0.9 rise=6
meas tran slow_18 when v(clk_slow)=0.9 rise=18
meas tran fast_6 when v(clk_fast)=0.9 rise=6
meas tran fast_18 when v(clk_fast)=0.9 rise=18
let tslow_ns = (slow_18 - slow_6) / 12 * 1e9
let tfast_ns = (fast_18 - fast_6) / 12 * 1e9
let difference_ps = (tslow_ns - tfast_ns) * 1000
meas tran vloc_slow_v avg v(vloc_slow) from=50n to=100n
meas tran vloc_fast_v avg v(vloc_fast) from=50n to=100n
print tslow_ns tfast_ns difference_ps vloc_slow_v vloc_fast_v
.endc
.end
