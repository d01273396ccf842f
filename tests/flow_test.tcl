#!/usr/bin/env tclsh
# Tests of flow/reports.tcl on hand-written report excerpts

source [file join [file dirname [info script]] common.tcl]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# one folder of the four corner reports, each given by its case file
proc reports_folder {base setup_slow setup_fast hold_slow hold_fast} {
    file delete -force $base
    file mkdir $base
    foreach {name source} [list setup_slow $setup_slow setup_fast $setup_fast \
            hold_slow $hold_slow hold_fast $hold_fast] {
        file copy [case $source] [file join $base $name.rpt]
    }
    return $base
}

set scratch [scratch_folder flow]

# worst slack of one report
check "slow setup is the path delay" [expr {[flow::worst_slack [case setup_slow.rpt] slow max] == 0.520}]
check "fast hold is the register path" [expr {[flow::worst_slack [case hold_fast.rpt] fast min] == 0.128}]
foreach name {setup_slow_violated_first.rpt setup_slow_violated_last.rpt} {
    check "$name: negative slack wins" [expr {[flow::worst_slack [case $name] slow max] == -0.310}]
}

# violations after the last iteration
check "routing ends clean" [expr {[flow::route_violations [case route.txt]] == 0}]
check "routing leaves 4" [expr {[flow::route_violations [case route_left.txt]] == 4}]

# figures, with the worse corner first and last
set folder [reports_folder [file join $scratch met] \
    setup_slow.rpt setup_fast.rpt hold_slow.rpt hold_fast.rpt]
set figures [flow::figures $folder [case route.txt]]
check "met: setup from slow" [expr {[dict get $figures setup_slack_ns] == 0.520}]
check "met: hold from fast" [expr {[dict get $figures hold_slack_ns] == 0.128}]
check "met: no violation" [expr {[dict get $figures route_violations] == 0}]

set folder [reports_folder [file join $scratch swapped] \
    setup_slow.rpt setup_fast_low.rpt hold_slow_low.rpt hold_fast.rpt]
set figures [flow::figures $folder [case route_left.txt]]
check "swapped: setup from fast" [expr {[dict get $figures setup_slack_ns] == -0.050}]
check "swapped: hold from slow" [expr {[dict get $figures hold_slack_ns] == 0.020}]
check "swapped: 4 violations" [expr {[dict get $figures route_violations] == 4}]

# inputs that must fail
check "missing report" [fails {flow::worst_slack [case setup_typical.rpt] slow max}]
check "garbled slack" [fails {flow::worst_slack [case garbled_slack.rpt] slow max}]
check "positive slack marked violated" [fails {flow::worst_slack [case sign_mismatch.rpt] slow max}]
check "no path" [fails {flow::worst_slack [case no_paths.rpt] slow max}]
check "path without slack" [fails {flow::worst_slack [case truncated.rpt] slow max}]
check "no corner header" [fails {flow::worst_slack [case no_header.rpt] slow max}]
check "other corner" [fails {flow::worst_slack [case setup_fast.rpt] slow max}]
check "hold read as setup" [fails {flow::worst_slack [case hold_slow.rpt] slow max}]
check "missing routing log" [fails {flow::route_violations [case route_missing.txt]}]
check "routing not complete" [fails {flow::route_violations [case route_unfinished.txt]}]
check "garbled count" [fails {flow::route_violations [case route_garbled.txt]}]

file delete [file join $scratch met hold_fast.rpt]
check "figures without fast hold" [fails {flow::figures [file join $scratch met] [case route.txt]}]

finish flow $scratch
