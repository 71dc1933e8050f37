read_liberty $::env(CUYVER_LIBERTY)
read_db $::env(CUYVER_RESULTS)/6_final.odb
read_spef $::env(CUYVER_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(CUYVER_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -min_pulse_width -violators

puts "worst setup slack [format %.4f [worst_slack -max]]"
puts "worst hold slack [format %.4f [worst_slack -min]]"
