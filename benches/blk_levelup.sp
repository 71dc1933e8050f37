cuyver_levelup delay from vloc-level inputs to a 10 fF load
.include spice/cuyver_levelup.sp

* local supply at the low end for the slow corner and the high end for the fast one
.param vloc = {vdd < 1.75 ? 0.92 : (vdd > 1.9 ? 1.08 : 1.0)}
.csparam vloc = {vloc}
.csparam vmid = {vdd/2}

xdut in inb out vdd 0 cuyver_levelup
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vloc} 1n 100p 100p 3n 40n)
vinb inb 0 pulse({vloc} 0 1n 100p 100p 3n 40n)
* one flip-flop clock pin and wire
cload out 0 10f

.control
set num_threads=1
save v(in) v(out) i(vdd)
tran 1p 30n
meas tran rise_s trig v(in) val=$&const.vloc/2 rise=1 targ v(out) val=$&vmid rise=1
meas tran fall_s trig v(in) val=$&const.vloc/2 fall=1 targ v(out) val=$&vmid fall=1
meas tran idle_a avg i(vdd) from=25n to=30n
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let idle_na = -idle_a * 1e9
print delay_rise_ns
print delay_fall_ns
print idle_na
.endc
.end
