foreach name {DALSINE_ODB DALSINE_SDC DALSINE_SPEF DALSINE_LIB DALSINE_REPORT} {
    if { ![info exists ::env($name)] } {
        error "$name is not set"
    }
}

read_liberty $::env(DALSINE_LIB)
read_db $::env(DALSINE_ODB)
read_sdc $::env(DALSINE_SDC)
read_spef $::env(DALSINE_SPEF)
set_propagated_clock [all_clocks]
puts "corner liberty: [file tail $::env(DALSINE_LIB)]"

set report [open $::env(DALSINE_REPORT) w]
puts $report "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "setup_violations = [sta::endpoint_violation_count max]"
puts $report "hold_violations = [sta::endpoint_violation_count min]"
puts $report "max_slew_violations = [sta::max_slew_violation_count]"
puts $report "max_cap_violations = [sta::max_capacitance_violation_count]"

array set scene_keys {}
set power [sta::design_power [sta::parse_scene scene_keys]]
puts $report "power_mw = [format %.4f [expr {[lindex $power 3] * 1e3}]]"
close $report

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -violators
report_power
