# harcap sequencer timing and sleep power

set design $::env(DESIGN_DIR)
set library $::env(LIBRARY)
set task $::env(TASK)
set name [file rootname [file tail $library]]
set summary $::env(REPORT_DIR)/${task}_$name.rpt
set details $::env(REPORT_DIR)/${task}_$name.log

# time setup and hold with the derate of the constraints, in ns
proc report_timing_summary { out details } {
    puts $out "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
    puts $out "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
    puts $out "max_slew_violations [sta::max_slew_violation_count]"
    puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
    report_checks -path_delay max -format full_clock_expanded > $details
    report_checks -path_delay min -format full_clock_expanded >> $details
}

# Take the power asleep: CLK runs and every input is static. OpenSTA ignores a
# constant on the gate's enable, so the arc from CLK to GCLK is disabled instead,
# which stops the gated clock.
proc report_sleep_power { out details } {
    set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
    if { [llength $gates] != 1 } {
        error "expected one clock gate, found [llength $gates]"
    }
    set_power_activity -global -activity 0.0
    set_power_activity -input_ports {EN TM RANGE RSTN CQ} -activity 0.0
    set_disable_timing -from CLK -to GCLK $gates

    array set no_keys {}
    set power [sta::design_power [sta::parse_scene no_keys]]
    puts $out "sleep_power_w [format %.4e [lindex $power 3]]"
    report_power > $details
    report_power -instances [get_cells *] -digits 4 >> $details
}

# load the routed design at one library
read_db $design/6_final.odb
read_liberty $library
read_spef $design/6_final.spef
read_sdc $::env(HARCAP_ROOT)/flow/harcap_seq.sdc
set_propagated_clock [all_clocks]

# Run one task. OpenSTA crashed when the gate's arc was disabled after timing.
set out [open $summary w]
puts $out "library $name"
switch $task {
    timing { report_timing_summary $out $details }
    power { report_sleep_power $out $details }
    default { error "unknown task $task" }
}
close $out
