#!/usr/bin/env tclsh
# stage_logic through the kit's stock OpenROAD flow, then its slack and routing figures

set here [file dirname [file normalize [info script]]]
source [file join $here reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# tools
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file isfile [file join $flow_home Makefile]]} { fail "no stock flow at $flow_home" }
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "missing $tool" }
}

# The folder is emptied first, so that no report of an earlier run is read.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join [file dirname $here] build flow]
}
file delete -force $work
file mkdir $work

# Two cores, to share the machine.
set make [list make -C $flow_home DESIGN_CONFIG=[file join $here config.mk] \
    FLOW_HOME=$flow_home WORK_HOME=$work NUM_CORES=2]

proc tail_of {path} {
    if {![file isfile $path]} { return "" }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-20 end] \n]
}

# stock flow, synthesis to finish
set start [clock seconds]
set log [file join $work flow.log]
if {[catch {exec {*}$make finish >& $log}]} {
    puts stderr [tail_of $log]
    fail "stock flow failed, see $log"
}
set flow_seconds [expr {[clock seconds] - $start}]

# the flow's own folders and corner files
if {[catch {exec {*}$make print-RESULTS_DIR print-LOG_DIR print-RCX_RULES \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "cannot read the flow's variables: $printed"
}
set settings [dict create]
foreach line [split $printed \n] {
    if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} { dict set settings $name [string trim $value] }
}
foreach name {RESULTS_DIR LOG_DIR RCX_RULES SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} { fail "flow variable $name not found" }
}

# each corner alone, on the final layout
set reports [file join $work sta]
file mkdir $reports
foreach corner {slow fast} {
    set liberty [dict get $settings [string toupper $corner]_LIB_FILES]
    set sta_log [file join $reports $corner.log]
    if {[catch {exec env FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
            FLOW_RESULTS=[dict get $settings RESULTS_DIR] FLOW_REPORTS=$reports \
            FLOW_RCX_RULES=[dict get $settings RCX_RULES] \
            openroad -no_init -threads 2 -exit [file join $here sta.tcl] >& $sta_log}]} {
        puts stderr [tail_of $sta_log]
        fail "timing at $corner failed, see $sta_log"
    }
}

# figures
if {[catch {flow::figures $reports [file join [dict get $settings LOG_DIR] 5_2_route.log]} figures]} {
    fail $figures
}
if {![catch {exec git -C $here describe --always --dirty --abbrev=7} commit]} {
    puts "# commit $commit"
}
puts "# stock flow $flow_seconds s, work folder $work"
foreach corner {slow fast} {
    puts "# $corner: setup [dict get $figures setup_$corner] ns, hold [dict get $figures hold_$corner] ns"
}
puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
puts "route_violations = [dict get $figures route_violations]"
