* cuyver top level: receivers, core and controller
* the leaf cells and the kit cells come from the bench; the controller netlist is built by make ctrl
.subckt cuyver start stop refclk rst_n test_mode ring_sel trim0 trim1 trim2 trim3 trim4 trim5
+ trim_fast0 trim_fast1 trim_fast2 vref iref
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ valid overflow vdd vss

* receivers
xstart start clr en_slow vdd vss cuyver_receiver
xstop stop clr en_fast vdd vss cuyver_receiver

* core
xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd vss cuyver_core

* controller
xctrl clk_fast clk_slow hit refclk rst_n test_mode ring_sel clr
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ valid overflow vdd vss cuyver_ctrl

* estimated wire loads, receivers to core and core to controller
cw1 en_slow vss 8f
cw2 en_fast vss 8f
cw3 clr vss 15f
cw4 clk_slow vss 10f
cw5 clk_fast vss 10f
cw6 hit vss 10f
.ends cuyver
