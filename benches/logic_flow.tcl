# corners
define_corners slow fast
foreach lib $::env(LOGIC_FLOW_SLOW_LIBS) {
    read_liberty -corner slow $lib
}
foreach lib $::env(LOGIC_FLOW_FAST_LIBS) {
    read_liberty -corner fast $lib
}

read_db $::env(LOGIC_FLOW_ODB)
read_sdc $::env(LOGIC_FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# extracted parasitics, max RC at the slow corner and min RC at the fast one
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
    extract_parasitics -ext_model_file $rules.$rc.calibre
    write_spef $::env(LOGIC_FLOW_DIR)/6_final_$rc.spef
}
foreach {corner rc} {slow max fast min} {
    read_spef -corner $corner $::env(LOGIC_FLOW_DIR)/6_final_$rc.spef
}

# reports
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
    report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
}
report_check_types -violators

# configuration chain hops
report_checks -path_delay min_max -from [get_ports cfg_in] -digits 3
report_checks -path_delay min_max -to [get_ports cfg_out] -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path: worst slack $slack"
    }
}
set figures [open $::env(LOGIC_FLOW_DIR)/figures.txt w]
puts $figures [format "setup_slack_ns = %.4f" $setup]
puts $figures [format "hold_slack_ns = %.4f" $hold]
close $figures
