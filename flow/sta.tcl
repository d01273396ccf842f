# One corner of the routed stage_logic, alone in an openroad session (flow/flow.tcl runs it)

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set here [file dirname [file normalize [info script]]]

# Wire RC is raised 10% at the slow corner and lowered 10% at the fast one,
# since the kit's extraction rules hold only the nominal corner.
set rc_factor [dict get {slow 1.1 fast 0.9} $corner]

# design
define_corners $corner
foreach liberty $::env(FLOW_LIBERTY) { read_liberty -corner $corner $liberty }
read_db $results/6_final.odb
read_sdc $here/stage_logic.sdc
set_propagated_clock [get_clocks clk]

# The derate is set again here so that the figures carry it whatever the
# SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $reports/6_final_$corner.spef
read_spef -corner $corner $reports/6_final_$corner.spef

# reports
foreach {check type} {setup max hold min} {
    set report $reports/${check}_$corner.rpt
    set channel [open $report w]
    puts $channel "# corner $corner"
    close $channel
    report_checks -path_delay $type -group_path_count 5 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3 >> $report
}
