# Final timing of the routed gain_code at one corner, run by flow/gain_code.tcl

foreach name {FINAL_ODB CORNER_LIB RCX_RULES SDC_PATH SPEF_PATH} {
    if {![info exists ::env($name)]} {
        puts stderr "final_timing: $name is not set"
        exit 1
    }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_PATH)

# The SDC goes in ahead of the SPEF because a set_load read after the
# parasitics is timed wrongly until they are read again.
read_sdc $::env(SDC_PATH)
read_spef $::env(SPEF_PATH)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# reports
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner_setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "corner_hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
