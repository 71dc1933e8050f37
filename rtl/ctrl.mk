CTRL_BUILD := build/ctrl
CTRL_RTL := $(wildcard rtl/*.sv)
CTRL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_MODELS := $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v

# flop clock to output of the tt Liberty at light load is 0.28 to 0.37 ns
CTRL_UNIT_DELAY := 0.3

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/cuyver_ctrl.spice $(CTRL_BUILD)/cuyver_ctrl_cosim.spice \
	$(CTRL_BUILD)/cuyver_ctrl_cosim.vvp

$(CTRL_BUILD)/cuyver_ctrl.json $(CTRL_BUILD)/cuyver_ctrl.v &: $(CTRL_RTL) flow/synth.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp LIBERTY=$(CTRL_LIBERTY) RTL="$(CTRL_RTL)" OUT=$(CTRL_BUILD) \
		yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl

$(CTRL_BUILD)/cuyver_ctrl.spice: $(CTRL_BUILD)/cuyver_ctrl.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice $@

# the netlist has no timescale of its own and takes the models' 1ns/1ps, which it follows
$(CTRL_BUILD)/cuyver_ctrl_cosim.v $(CTRL_BUILD)/cuyver_ctrl_cosim.spice &: $(CTRL_BUILD)/cuyver_ctrl.json \
		$(CTRL_BUILD)/cuyver_ctrl.v flow/cosim_netlist.py flow/spice_netlist.py
	python3 flow/cosim_netlist.py $(CTRL_BUILD)/cuyver_ctrl.json $(CTRL_BUILD)/cuyver_ctrl.v \
		$(CTRL_KIT)/spice/sky130_fd_sc_hd.spice $(CTRL_BUILD)/cuyver_ctrl_cosim.vvp \
		$(CTRL_BUILD)/cuyver_ctrl_cosim.v $(CTRL_BUILD)/cuyver_ctrl_cosim.spice

$(CTRL_BUILD)/cuyver_ctrl_cosim.vvp: $(CTRL_BUILD)/cuyver_ctrl.v $(CTRL_BUILD)/cuyver_ctrl_cosim.v rtl/ctrl.mk
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#$(CTRL_UNIT_DELAY) -s cuyver_ctrl_cosim -o $@ \
		$(CTRL_MODELS) $(CTRL_BUILD)/cuyver_ctrl.v $(CTRL_BUILD)/cuyver_ctrl_cosim.v
