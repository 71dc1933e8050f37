* local ring supply: filtered vref into an lvt source follower
.subckt cuyver_supply vref ibleed vloc vdd vss

* gate filter
* 70 kohm and 2.5 pF put the corner near 0.9 MHz
xrg vref vg vss sky130_fd_pr__res_high_po_0p35 l=70
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* follower
* wide so that vgs stays near threshold: vloc sets the slow-corner period
* isolated p-well on vloc, so no body effect; the layout needs deep n-well here
xmf vdd vg vloc vloc sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* bleed keeps the follower on while both rings idle
* ibleed is a sink in the trim block

* vloc decoupling, eight 25 um cells, about 10 pF
xcl1 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl2 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl3 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl4 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl5 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl6 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl7 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcl8 vloc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends cuyver_supply
