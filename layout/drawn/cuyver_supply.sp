* local supply: filtered vref into an lvt source follower
* the core gives each ring and the detectors one of these, with decoupling at the load
.subckt cuyver_supply vref vloc vdd vss

* gate filter
* 140 kohm and 1.25 pF put the corner near 0.9 MHz
xrg1 vref vm vss sky130_fd_pr__res_high_po_0p35 l=70
xrg2 vm vg vss sky130_fd_pr__res_high_po_0p35 l=70
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* follower
* wide so that vgs stays near threshold: vloc sets the slow-corner period
* isolated p-well on vloc, so no body effect; the layout needs deep n-well here
xmf vdd vg vloc vloc sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends cuyver_supply
