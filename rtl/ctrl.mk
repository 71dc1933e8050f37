CTRL_BUILD := build/ctrl
CTRL_RTL := $(wildcard rtl/*.sv)
CTRL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/cuyver_ctrl.spice

$(CTRL_BUILD)/cuyver_ctrl.json: $(CTRL_RTL) flow/synth.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp LIBERTY=$(CTRL_LIBERTY) RTL="$(CTRL_RTL)" OUT=$(CTRL_BUILD) \
		yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl

$(CTRL_BUILD)/cuyver_ctrl.spice: $(CTRL_BUILD)/cuyver_ctrl.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice $@
