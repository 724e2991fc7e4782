set corner $::env(CTRL_CORNER)
set views $::env(CTRL_VIEWS)

read_db [file join $views ctrl.odb]
read_liberty $::env(CTRL_LIBERTY)
read_sdc [file join $views ctrl.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $views ctrl.spef]
sta::set_recovery_removal_checks_enabled 1

# CHECKS
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded -digits 4
}

# The asynchronous clear must show both of its checks.
foreach {delay role} {max recovery min removal} {
    sta::with_output_to_variable text [list report_checks -path_delay $delay -path_group asynchronous \
        -group_path_count 1 -digits 4]
    puts $text
    if {![regexp "$role check" $text] || ![regexp {slack \((MET|VIOLATED)\)} $text]} {
        puts stderr "timing: no $role check on the asynchronous clear at $corner"
        exit 1
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
