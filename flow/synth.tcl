yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

# kit cells as black boxes, so the clock gate instance is kept
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty

read_slang {*}$::env(RTL)
hierarchy -check -top cuyver_ctrl

# no retiming, so the ripple counter stays a ripple counter
synth -top cuyver_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o $out/cuyver_ctrl.stat stat -liberty $liberty
write_json $out/cuyver_ctrl.json
write_verilog -noattr $out/cuyver_ctrl.v
