# One Liberty corner on the routed culmen_ctl: worst slacks and the paths behind them
foreach name {CTL_RESULTS CTL_LIB CTL_SDC CTL_REPORT} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}

read_db $::env(CTL_RESULTS)/6_final.odb
read_liberty $::env(CTL_LIB)
read_sdc $::env(CTL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTL_RESULTS)/6_final.spef

set report [open $::env(CTL_REPORT) w]
puts $report "# flow/sta.tcl, routed culmen_ctl"
puts $report "liberty $::env(CTL_LIB)"
close $report

report_worst_slack -max -digits 4 >> $::env(CTL_REPORT)
report_worst_slack -min -digits 4 >> $::env(CTL_REPORT)
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(CTL_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(CTL_REPORT)
report_parasitic_annotation >> $::env(CTL_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(CTL_REPORT)
