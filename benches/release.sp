cuyver receiver: START edges swept across the release of clr
* clr falls at 20 ns; each copy sees its pin rise at its own offset from that and stay high

vclr clrs 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rclr clrs clr 1k

* pin edge -300 ps from the release
vpin_m300 pins_m300 0 pwl(0 0 19.700n 0 19.800n {vdd})
rpin_m300 pins_m300 pin_m300 1k
xrx_m300 pin_m300 clr en_m300 vdd 0 cuyver_receiver
cen_m300 en_m300 0 8f

* pin edge -100 ps from the release
vpin_m100 pins_m100 0 pwl(0 0 19.900n 0 20.000n {vdd})
rpin_m100 pins_m100 pin_m100 1k
xrx_m100 pin_m100 clr en_m100 vdd 0 cuyver_receiver
cen_m100 en_m100 0 8f

* pin edge -30 ps from the release
vpin_m30 pins_m30 0 pwl(0 0 19.970n 0 20.070n {vdd})
rpin_m30 pins_m30 pin_m30 1k
xrx_m30 pin_m30 clr en_m30 vdd 0 cuyver_receiver
cen_m30 en_m30 0 8f

* pin edge +30 ps from the release
vpin_p30 pins_p30 0 pwl(0 0 20.030n 0 20.130n {vdd})
rpin_p30 pins_p30 pin_p30 1k
xrx_p30 pin_p30 clr en_p30 vdd 0 cuyver_receiver
cen_p30 en_p30 0 8f

* pin edge +100 ps from the release
vpin_p100 pins_p100 0 pwl(0 0 20.100n 0 20.200n {vdd})
rpin_p100 pins_p100 pin_p100 1k
xrx_p100 pin_p100 clr en_p100 vdd 0 cuyver_receiver
cen_p100 en_p100 0 8f

* pin edge +300 ps from the release
vpin_p300 pins_p300 0 pwl(0 0 20.300n 0 20.400n {vdd})
rpin_p300 pins_p300 pin_p300 1k
xrx_p300 pin_p300 clr en_p300 vdd 0 cuyver_receiver
cen_p300 en_p300 0 8f

vdd vdd 0 {vdd}

.control
set num_threads=1
save v(en_m300) v(en_m100) v(en_m30) v(en_p30) v(en_p100) v(en_p300)
tran 10p 30n
meas tran en_m300_v find v(en_m300) at=29n
meas tran en_m100_v find v(en_m100) at=29n
meas tran en_m30_v find v(en_m30) at=29n
meas tran en_p30_v find v(en_p30) at=29n
meas tran en_p100_v find v(en_p100) at=29n
meas tran en_p300_v find v(en_p300) at=29n
* 1 when the copy's en is set at the end of the run
let en_m300 = en_m300_v gt 0.9
let en_m100 = en_m100_v gt 0.9
let en_m30 = en_m30_v gt 0.9
let en_p30 = en_p30_v gt 0.9
let en_p100 = en_p100_v gt 0.9
let en_p300 = en_p300_v gt 0.9
print en_m300 en_m100 en_m30 en_p30 en_p100 en_p300
.endc
.end
