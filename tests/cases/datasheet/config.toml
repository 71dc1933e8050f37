[[corner]]
name = "typical"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "lsb_trimmed"
figure = "lsb.lsb_ps"
min = 18
max = 22
unit = "ps"
about = "LSB after trim"

[[spec]]
name = "lsb_temperature"
figure = "lsb.temp_change_pct"
max = 10
unit = "%"
stretch = true
about = "LSB change from -20 C to 85 C at fixed trim"

[[spec]]
name = "testmode_count"
figure = "tester.count_error"
max = 1
unit = "counts"
at = {ring_sel = [0, 1]}
about = "test-mode count against the ring's simulated cycles"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.5
unit = "mW"
corners = ["typical"]
reason = "typical only"
about = "supply power at 2 MS/s"

[[spec]]
name = "skew_sigma"
figure = "skew.skew_ps"
max = 10
unit = "ps"
samples = 3
statistic = "sigma"
about = "path skew, sigma over mismatch"

[[spec]]
name = "detector_offset"
figure = "detector.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 3
about = "detector input offset"

[[spec]]
name = "inl"
figure = "model.inl_lsb"
max = 1
unit = "LSB"
about = "INL over 0 to 1 ns after trim"

[[spec]]
name = "model_agreement"
figure = "agreement.code_difference_lsb"
max = 1
unit = "LSB"
corners = ["typical"]
reason = "typical only"
about = "model code against transistor code at 0.5 ns"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
unit = "outputs"
corners = ["typical"]
reason = "Icarus only"
about = "outputs unknown after reset in Icarus"

[[spec]]
name = "range_zero_code"
figure = "range.code_zero"
min = 2
max = 4
unit = "LSB"
about = "zero-interval code"

[[spec]]
name = "vloc_step"
figure = "supply.vloc_step_mv"
min = -5
max = 5
unit = "mV"
about = "larger of the two rings' supply steps when both rings start"

[[spec]]
name = "levelup_rise"
figure = "blk_levelup.delay_rise_ns"
max = 0.4
unit = "ns"
about = "level-up delay, rising"

[[spec]]
name = "startup_wait"
figure = "startup.wait_us"
max = 60
unit = "us"
about = "time from the end of a 10 ns power-up ramp until both ring bias currents stay within 1% of their settled values"
