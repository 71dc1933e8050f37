cuyver core supply current by consumer, both rings stopped and then running
xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vcore 0 cuyver_core

vsrc vsrc 0 {vdd}
rsup vsrc vdd 1
vmeter vdd vcore 0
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

* both rings start at 40 ns
ven ens 0 pwl(0 0 40n 0 40.1n {vdd})
ren ens en 1k
vclr clr 0 0
cs clk_slow 0 10f
cf clk_fast 0 10f
ch hit 0 10f

.control
set num_threads=1
save i(vmeter) v(vdd) v(iref)
save @m.xcore.xsups.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xsupf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xsupd.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xslow.xdk.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xcore.xfast.xdk.msky130_fd_pr__nfet_01v8_lvt[id]
save v(vloc_det)
save @m.xcore.xslow.xbt2.xp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xslow.xbt3.xp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xfast.xbt2.xp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xfast.xbt3.xp.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xcore.xslow.xlu.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xslow.xlu.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xslow.xlu.xp5.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xfast.xlu.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xfast.xlu.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xfast.xlu.xp5.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdet.xup.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdet.xup.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdet.xup.xp5.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdum.xup.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdum.xup.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xdum.xup.xp5.msky130_fd_pr__pfet_01v8[id]
tran 50p 120n

* drain currents in uA
let follower_slow = @m.xcore.xsups.xmf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let follower_fast = @m.xcore.xsupf.xmf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let follower_det = @m.xcore.xsupd.xmf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let sink_slow = @m.xcore.xslow.xdk.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let sink_fast = @m.xcore.xfast.xdk.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6

* the bleed is a resistor, so its current is scaled from the stopped follower's, which carries
* nothing else but leakage
meas tran follower_det_idle avg follower_det from=20n to=40n
meas tran vloc_det_idle avg v(vloc_det) from=20n to=40n
let bleed = follower_det_idle * v(vloc_det) / vloc_det_idle
let taps_slow = (@m.xcore.xslow.xbt2.xp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xslow.xbt3.xp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let taps_fast = (@m.xcore.xfast.xbt2.xp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xfast.xbt3.xp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let levelup_slow = (@m.xcore.xslow.xlu.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xslow.xlu.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xslow.xlu.xp5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let levelup_fast = (@m.xcore.xfast.xlu.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xfast.xlu.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xfast.xlu.xp5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let levelup_det = (@m.xcore.xdet.xup.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xdet.xup.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xdet.xup.xp5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let levelup_dummy = (@m.xcore.xdum.xup.xp1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xdum.xup.xp2.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xdum.xup.xp5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let core_vdd = i(vmeter) * 1e6
let iref_branch = 10

* the rest of the core's vdd pin is the trim block and the static enable inverters
let levelups = levelup_slow + levelup_fast + levelup_det + levelup_dummy
let bias_trim = core_vdd - follower_slow - follower_fast - follower_det - levelups + iref_branch
let ring_slow = follower_slow - sink_slow
let ring_fast = follower_fast - sink_fast
let detectors = follower_det - bleed - taps_slow - taps_fast
let total = core_vdd + iref_branch

meas tran follower_slow_stopped_ua avg follower_slow from=20n to=40n
meas tran follower_slow_running_ua avg follower_slow from=60n to=120n
meas tran follower_fast_stopped_ua avg follower_fast from=20n to=40n
meas tran follower_fast_running_ua avg follower_fast from=60n to=120n
meas tran follower_det_stopped_ua avg follower_det from=20n to=40n
meas tran follower_det_running_ua avg follower_det from=60n to=120n
meas tran sink_slow_stopped_ua avg sink_slow from=20n to=40n
meas tran sink_slow_running_ua avg sink_slow from=60n to=120n
meas tran sink_fast_stopped_ua avg sink_fast from=20n to=40n
meas tran sink_fast_running_ua avg sink_fast from=60n to=120n
meas tran ring_slow_stopped_ua avg ring_slow from=20n to=40n
meas tran ring_slow_running_ua avg ring_slow from=60n to=120n
meas tran ring_fast_stopped_ua avg ring_fast from=20n to=40n
meas tran ring_fast_running_ua avg ring_fast from=60n to=120n
meas tran bleed_stopped_ua avg bleed from=20n to=40n
meas tran bleed_running_ua avg bleed from=60n to=120n
meas tran taps_slow_stopped_ua avg taps_slow from=20n to=40n
meas tran taps_slow_running_ua avg taps_slow from=60n to=120n
meas tran taps_fast_stopped_ua avg taps_fast from=20n to=40n
meas tran taps_fast_running_ua avg taps_fast from=60n to=120n
meas tran detectors_stopped_ua avg detectors from=20n to=40n
meas tran detectors_running_ua avg detectors from=60n to=120n
meas tran levelups_stopped_ua avg levelups from=20n to=40n
meas tran levelups_running_ua avg levelups from=60n to=120n
meas tran bias_trim_stopped_ua avg bias_trim from=20n to=40n
meas tran bias_trim_running_ua avg bias_trim from=60n to=120n
meas tran total_stopped_ua avg total from=20n to=40n
meas tran total_running_ua avg total from=60n to=120n
.endc
.end
