# the constraints name the ring clock's driver
set select_out [get_pins -of_objects [get_nets clk_count] -filter "direction == output"]
if {[llength $select_out] != 1 || [get_full_name [get_cells -of_objects $select_out]] ne "clock_select"} {
    error "clk_count is not driven by clock_select alone"
}
set block [ord::get_db_block]

# ripple stage clocks
# each stage's clock pin gets a buffer of its own, which carries the stage's generated clock.
set registers [all_registers]
for {set bit 0} {$bit < 17} {incr bit} {
    if {$bit < 16} { set next "count\\\[[expr {$bit + 1}]\\\]" } else { set next carry }
    set register {}
    foreach cell [get_cells -regexp "^${next}\\\$_.*"] {
        if {[lsearch -exact $registers $cell] >= 0} { lappend register $cell }
    }
    if {[llength $register] != 1} { error "no single register after count\[$bit\]" }
    set load [get_pins -of_objects $register -filter "is_register_clock == 1"]
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_1 -load_pins $load \
        -buffer_name ripple_clock_$bit

    # the tool adds a count to the name, so the buffer is named again
    set buffer_out [get_pins -of_objects [get_nets -of_objects $load] -filter "direction == output"]
    [$block findInst [get_full_name [get_cells -of_objects $buffer_out]]] rename ripple_clock_$bit
}
