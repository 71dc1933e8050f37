cuyver_receiver pin to en delay after 300 ns and 1 ns pulses, and the clear cases

xdut pin clr en vdd 0 cuyver_receiver
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 304n {vdd} 304.1n 0
+ 310n 0 310.1n {vdd} 312n {vdd} 312.1n 0 325n 0 325.1n {vdd} 326n {vdd} 326.1n 0)
rsrc src pin 1k
vclr clr 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 315n 0 315.1n {vdd} 320n {vdd} 320.1n 0)
* ring enable gate, dummy switch gate and wire
cload en 0 8f
.csparam vmid = {vdd/2}

.control
set num_threads=1
save v(pin) v(en) i(vdd)
tran 2p 335n 0 100p

* clear cases
meas tran en_clr max v(en) from=0.5n to=5n
meas tran en_rel max v(en) from=5n to=309n
let en_while_clr = en_clr gt vmid
let en_after_release = en_rel gt vmid
print en_while_clr
print en_after_release

* delay after a 300 ns and a 1 ns pulse
meas tran d300 trig v(pin) val=$&vmid rise=3 targ v(en) val=$&vmid rise=1
meas tran d1 trig v(pin) val=$&vmid rise=4 targ v(en) val=$&vmid rise=2
let delay_ns = max(d300, d1) * 1e9
print delay_ns

* hold after the pin falls and idle current
meas tran en_hold min v(en) from=312.5n to=315n
let en_held = en_hold gt vmid
print en_held
meas tran idle_a avg i(vdd) from=100n to=300n
let idle_na = -idle_a * 1e9
print idle_na
.endc
.end
