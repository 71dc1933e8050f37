cuyver supply power at 2 MS/s with 0.5 ns intervals, one conversion on 1 ns pulses and one on 300 ns pulses
.include spice/cuyver.sp
.include build/ctrl/cuyver_ctrl.spice
.option klu

* supply behind 1 ohm; iref hangs from vdd, so its power counts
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

xdut start stop refclk rst_n test_mode ring_sel trim0 trim1 trim2 trim3 trim4 trim5
+ trim_fast0 trim_fast1 trim_fast2 vref iref
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ valid overflow vdd 0 cuyver

* starts at 100 and 600 ns, the second pulse pair 300 ns wide
vstart starts 0 pwl(0 0 100n 0 100.1n {vdd} 101n {vdd} 101.1n 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0)
rstart starts start 1k
vstop stops 0 pwl(0 0 100.5n 0 100.6n {vdd} 101.5n {vdd} 101.6n 0 600.5n 0 600.6n {vdd} 900.5n {vdd} 900.6n 0)
rstop stops stop 1k
vrefclk refclks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rrefclk refclks refclk 1k
vrst rsts 0 pwl(0 0 45n 0 45.1n {vdd})
rrst rsts rst_n 1k
vmode test_mode 0 0
vsel ring_sel 0 0

* output loads
c0 code0 0 5f
c1 code1 0 5f
c2 code2 0 5f
c3 code3 0 5f
c4 code4 0 5f
c5 code5 0 5f
cv valid 0 5f
co overflow 0 5f

.control
set num_threads=1
save i(vsrc) v(valid)
tran 50p 1100n
meas tran supply_current avg i(vsrc) from=100n to=1100n
let power_mw = -supply_current * 1.8 * 1000
print power_mw
* each valid pulse is one 20 ns refclk period high
meas tran valid_area integ v(valid) from=0 to=1100n
let valid_count = valid_area / (1.8 * 20e-9)
print valid_count
.endc
.end
