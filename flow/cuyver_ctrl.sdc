set built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# registers by their RTL names, which synthesis extends with the register's type
proc registers {args} {
    set all [all_registers]
    set found {}
    foreach name $args {
        set pattern [format {^%s\$_.*} [string map {[ {\[} ] {\]}} $name]]
        set cells {}
        foreach cell [get_cells -quiet -regexp $pattern] {
            if {[lsearch -exact $all $cell] >= 0} { lappend cells $cell }
        }
        if {[llength $cells] != 1} { error "no single register $name" }
        lappend found {*}$cells
    }
    return $found
}

proc clock_pin {register} {
    get_pins -of_objects $register -filter "is_register_clock == 1"
}

set counter {}
for {set bit 0} {$bit < 17} {incr bit} {
    lappend counter [registers count\[$bit\]]
}

# clocks
create_clock -name clk_fast -period 1.6 [get_ports clk_fast]
create_clock -name clk_slow -period 1.6 [get_ports clk_slow]
create_clock -name refclk -period 20 [get_ports refclk]

# ring clocks of the built tree
# two generated clocks on the mux output stop the tree builder (CTS-0114), so they and every clock
# below them are made only once the tree is built. Before it, both ring clocks pass the mux.
if {$built} {
    set select_out [get_pins clock_select/Y]
    set gate_out [get_pins count_gate/GCLK]

    # selected ring clock
    create_generated_clock -name count_fast -combinational -source [get_ports clk_fast] \
        -master_clock clk_fast $select_out
    create_generated_clock -name count_slow -combinational -source [get_ports clk_slow] \
        -master_clock clk_slow -add $select_out

    # the counter's clocks take their masters from the gate's output, because OpenSTA otherwise
    # traces their late latency through the register that drives the gate's enable.
    create_generated_clock -name gated_fast -combinational -source $select_out \
        -master_clock count_fast $gate_out
    create_generated_clock -name gated_slow -combinational -source $select_out \
        -master_clock count_slow -add $gate_out

    # ripple stages
    # each stage's clock is made on the buffer after its register (ripple_clock_N), because one on
    # the register's own output crashes the tree builder. Bit 0 toggles on the rise of the gated
    # clock and every higher bit on the fall of the bit below.
    foreach family {fast slow} {
        set master gated_$family
        set source [clock_pin [lindex $counter 0]]
        set edges {1 3 5}
        for {set bit 0} {$bit < 17} {incr bit} {
            set name ripple_${family}_$bit
            create_generated_clock -name $name -source $source -master_clock $master -edges $edges \
                -add [get_pins ripple_clock_$bit/X]
            set master $name
            if {$bit < 16} {
                set source [clock_pin [lindex $counter [expr {$bit + 1}]]]
            }
            set edges {2 4 6}
        }
    }

    # ring_sel changes the mux only while clr holds both rings
    set fast_family [get_clocks {count_fast gated_fast ripple_fast_*}]
    set slow_family [get_clocks {count_slow gated_slow ripple_slow_*}]
    set_clock_groups -name ring_select -physically_exclusive \
        -group $fast_family -group $slow_family

    set ring_clocks [concat $fast_family $slow_family [get_clocks clk_slow]]
    set_propagated_clock [all_clocks]
} else {
    set fast_family [get_clocks clk_fast]
    set slow_family [get_clocks clk_slow]
    set ring_clocks [get_clocks {clk_fast clk_slow}]
}

# uncertainty and derate
set_clock_uncertainty 0.05 [concat $ring_clocks [get_clocks clk_fast]]
set_clock_uncertainty 0.1 [get_clocks refclk]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# inputs from the core
# hit changes after the fast ring's edge by the detector's decision time, which the
# detector_decision row holds within half the ring period. The least delay, 0.1 ns, is assumed,
# since no bench measures the detector's fastest decision yet.
set_input_delay -clock clk_fast -max 0.8 [get_ports hit]
set_input_delay -clock clk_fast -min 0.1 [get_ports hit]
set_input_transition 0.15 [get_ports {clk_fast clk_slow hit}]

# inputs from the readout chip
# the readout chip drives these from its own refclk registers through its pads and the board,
# taken as 1 to 5 ns after refclk's rise at this block.
set readout_inputs [get_ports {rst_n test_mode ring_sel}]
set_input_delay -clock refclk -max 5 $readout_inputs
set_input_delay -clock refclk -min 1 $readout_inputs
set_input_transition 0.5 [get_ports refclk]
set_input_transition 0.5 $readout_inputs

# outputs
# the readout chip samples code, valid and overflow on refclk's rise and takes 5 ns of the period
# for its pads, the board and its setup. clr goes to the core's receivers, which no clock samples,
# and is held to the same budget.
set_output_delay -clock refclk -max 5 [all_outputs]
set_output_delay -clock refclk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# synchronisers
# each first stage below is the start of a two-register synchroniser, so the path into it is not
# timed.
set_false_path -from [registers window] -to [registers window_meta]
set_false_path -from [concat [get_cells done_flop] [registers window_ring]] \
    -to [registers closed_meta]
set_false_path -from [concat [get_cells running_flop] [registers slow_running]] \
    -to [registers run_sync\[0\]]

# ring clock select
# select enables one ring clock at each of the mux's nand gates, where the timer infers a clock
# gating check; it changes only while clr holds both rings, so neither clock toggles then.
set_false_path -from [registers select] -to [get_pins {clock_fast_gate/B clock_slow_gate/B}]

# mode and clear into the ring clocks
# test, the clear (from reset_sync, load and hold) and the mux select change only while clr holds
# both rings, and the ring clocks rest until clr is released.
set_false_path -from [registers test select reset_sync\[1\] load hold] -to $ring_clocks

# ring results into refclk
# the count and carry are read after the gate has stopped the counter and done or window_ring has
# crossed closed_meta. In a conversion that is 1.5 refclk periods later, with at most seven bits
# rippling, and in test mode half a refclk period later, with refclk at 100 us on silicon.
set_false_path -from [concat $counter [registers carry]] -to [get_clocks refclk]

# done stops the rings through clr, while the gate has already stopped the counter at that edge,
# so the delay from done to clr moves no code.
set_false_path -from [get_cells done_flop] -to [get_ports clr]

# slow ring flag
# slow_late samples running on the slow ring's edges to find a slow edge ahead of the first fast
# one, so the two rings' edges are the measurement. It can change only before the fast ring's
# first edge, and refclk reads it at the end of the conversion.
set_false_path -from [get_cells running_flop] -to [registers slow_late]
set_false_path -from [registers slow_late] -to [get_clocks refclk]

# armed and done hold once set
# each one's next state is high whenever it is, so neither falls at a ring edge, only through the
# clear; the rise of its inverted output cannot start a path from a clock edge.
set_false_path -rise_through [get_pins armed_flop/Q_N] -to [get_cells armed_flop]
set_false_path -rise_through [get_pins done_flop/Q_N] -to [get_cells done_flop]

# count limit
# limit (count[6] and count[2]) rises glitch-free at count 68, two past the largest code, and
# stays high until done takes it, so done sampling it one ring cycle late changes no code.
set_false_path -from [registers count\[2\] count\[6\]] -to [get_cells done_flop]

# test-mode clear of the higher bits
# window_meta and window_ring clear the counter for one ring cycle in test mode. Bit 0 is timed,
# but the bits above it clock only on a fall of the bit below, which cannot come until two ring
# cycles after the clear releases.
set_false_path -from [registers window_meta window_ring] \
    -to [concat [lrange $counter 1 end] [registers carry]]

# the clear of bit 0 releases as window_ring rises, at a ring edge that the gate, still closed by
# window_ring, keeps from bit 0, whose next clock comes a ring period later
set_false_path -from [registers window_meta window_ring] -to [lindex $counter 0]

# hit in test mode
# hit is ignored in test mode, the only mode that counts the slow ring.
set_false_path -from [get_ports hit] -to $slow_family
