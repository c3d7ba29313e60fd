# DESIGN AND ONE CORNER
set out $::env(BAUVIK_OUT)
read_db $::env(BAUVIK_ODB)
read_liberty $::env(BAUVIK_LIB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BAUVIK_RCX)
write_spef $out/final.spef
read_spef $out/final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(BAUVIK_SDC)
check_setup -verbose > $out/check_setup.rpt

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out/hold.rpt
set file [open $out/slack.txt w]
puts $file "setup [worst_slack -max]"
puts $file "hold [worst_slack -min]"
close $file
