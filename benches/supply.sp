cuyver local supply vloc with both rings stopped and running, and its step
xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 clk_slow clk_fast hit vloc vdd 0 cuyver_core

vsrc vsrc 0 {vdd}
rsup vsrc vdd 1
vref vrefs 0 1.605
rref vrefs vref 1k
iref vdd iref 10u
riref vdd iref 1meg

* mid trim code
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trims5 0 {vdd}
rtrim5 trims5 trim5 1k

* both rings start at 40 ns
ven ens 0 pwl(0 0 40n 0 40.1n {vdd})
ren ens en 1k
vclr clr 0 0
cs clk_slow 0 10f
cf clk_fast 0 10f
ch hit 0 10f

.control
set num_threads=1
save v(vloc)
tran 50p 120n
meas tran vloc_stopped_v avg v(vloc) from=20n to=40n
meas tran vloc_running_v avg v(vloc) from=80n to=120n
let vloc_step_mv = (vloc_running_v - vloc_stopped_v) * 1000
print vloc_step_mv
.endc
.end
