#!/usr/bin/env tclsh
# Figures of the logic bench from its two simulator logs
#
# Reads from the run folder ($SIGNOFF_DIR, or the first argument):
#   logic_bench.log  Verilator testbench: "logic_bench: plan cycles N", "fail
#                    TIME CHECK DETAIL", "check NAME EVALUATED FAILED",
#                    "reached NAME COUNT" and "end cycles N"
#   logic_bench_skew.log  the same testbench with clk 250 ps after p2 falls
#   logic_reset.log  Icarus reset test: "logic_reset: plan checks N", "check
#                    VECTOR PHASE unknown N BITS..." and "end outputs N unknown N"
# failures adds the failed checks, every check never evaluated and every
# case never reached. unknown_outputs is the number of output bits that were
# x or z in any check after reset. Lines without the prefix belong to the
# simulators and are passed over, unless they report an error.

set checks {lines_exclusive lines_gated ready_output lines_complete stage_ready lines_decisions
    lines_frozen backend_code stage_code word_exact word_ideal reset_clears}
set reaches {d-3 d-2 d-1 d0 d1 d2 d3 word_zero word_full below0 above0 below1 above1 below2 above2
    below3 above3 below4 above4 below5 above5 timeout timeout_late_high timeout_held_all_phase
    reset_recovered}
set output_bits 26

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

proc count {word} {
    if {![string is digit -strict $word]} { return -1 }
    scan $word %d value
    return $value
}

# lines of a log that carry its prefix, without it; an error line fails
proc read_log {path prefix} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set lines {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string match "$prefix: *" $line]} {
            lappend lines [list $number [string range $line [string length "$prefix: "] end]]
        } elseif {[regexp -nocase {%error|%fatal|%warning|^error|^warning|^fatal|vvp error} $line]} {
            fail "[file tail $path]:$number: $line"
        }
    }
    close $channel
    return $lines
}

proc read_bench {path} {
    global checks reaches
    set planned ""
    set ended ""
    set evaluated [dict create]
    set failed [dict create]
    set reached [dict create]
    set printed [dict create]
    set notes {}
    foreach entry [read_log $path logic_bench] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set where "[file tail $path]:$number"
        switch -- [lindex $words 0] {
            plan {
                if {$planned ne "" || [llength $words] != 3 || [lindex $words 1] ne "cycles"
                    || [count [lindex $words 2]] <= 0} { fail "$where: cannot parse '$line'" }
                set planned [count [lindex $words 2]]
            }
            fail {
                set name [lindex $words 2]
                if {[llength $words] < 4 || ![string is double -strict [lindex $words 1]]
                    || $name ni $checks} { fail "$where: cannot parse '$line'" }
                dict incr printed $name
                lappend notes "# $line"
            }
            check {
                lassign [lrange $words 1 end] name runs misses
                if {[llength $words] != 4 || $name ni $checks || [dict exists $evaluated $name]
                    || [count $runs] < 0 || [count $misses] < 0 || [count $misses] > [count $runs]} {
                    fail "$where: cannot parse '$line'"
                }
                dict set evaluated $name [count $runs]
                dict set failed $name [count $misses]
            }
            reached {
                lassign [lrange $words 1 end] name times
                if {[llength $words] != 3 || $name ni $reaches || [dict exists $reached $name]
                    || [count $times] < 0} { fail "$where: cannot parse '$line'" }
                dict set reached $name [count $times]
            }
            end {
                if {[llength $words] != 3 || [lindex $words 1] ne "cycles" || [count [lindex $words 2]] < 0} {
                    fail "$where: cannot parse '$line'"
                }
                set ended [count [lindex $words 2]]
            }
            default { fail "$where: cannot parse '$line'" }
        }
    }
    if {$planned eq ""} { fail "[file tail $path]: no plan line" }
    if {$ended eq ""} { fail "[file tail $path]: the run ended before its last cycle" }
    if {$ended != $planned} { fail "[file tail $path]: $ended cycles run of $planned planned" }

    set failures 0
    foreach name $checks {
        if {![dict exists $evaluated $name]} { fail "[file tail $path]: no count for check $name" }
        if {[dict get $evaluated $name] == 0} {
            incr failures
            lappend notes "# check $name was never evaluated"
        }
        set misses [dict get $failed $name]
        if {[dict exists $printed $name] && [dict get $printed $name] > $misses} {
            fail "[file tail $path]: more failures of $name printed than counted"
        }
        incr failures $misses
        if {$misses > 0} { lappend notes "# check $name failed $misses of [dict get $evaluated $name]" }
    }
    foreach name $reaches {
        if {![dict exists $reached $name]} { fail "[file tail $path]: no count for case $name" }
        if {[dict get $reached $name] == 0} {
            incr failures
            lappend notes "# case $name never reached"
        }
    }
    return [list $failures $planned $notes]
}

proc read_reset {path} {
    global output_bits
    set planned ""
    set ended ""
    set seen [dict create]
    set unknown [dict create]
    set notes {}
    foreach entry [read_log $path logic_reset] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set where "[file tail $path]:$number"
        switch -- [lindex $words 0] {
            plan {
                if {$planned ne "" || [llength $words] != 3 || [lindex $words 1] ne "checks"
                    || [count [lindex $words 2]] <= 0} { fail "$where: cannot parse '$line'" }
                set planned [count [lindex $words 2]]
            }
            check {
                lassign [lrange $words 1 4] vector phase label number_unknown
                set bits [lrange $words 5 end]
                if {[count $vector] < 0 || $phase ni {asserted released} || $label ne "unknown"
                    || [count $number_unknown] != [llength $bits] || [dict exists $seen "$vector $phase"]} {
                    fail "$where: cannot parse '$line'"
                }
                foreach bit $bits {
                    if {![regexp {^((up|dn)\[[0-5]\]|ready|code\[[0-2]\]|word\[[0-9]\])$} $bit]} {
                        fail "$where: no output '$bit'"
                    }
                    dict set unknown $bit 1
                }
                dict set seen "$vector $phase" 1
                if {$bits ne ""} { lappend notes "# reset vector $vector $phase: [join $bits]" }
            }
            end {
                lassign [lrange $words 1 end] label outputs label2 total
                if {[llength $words] != 5 || $label ne "outputs" || $label2 ne "unknown"
                    || [count $outputs] != $output_bits || [count $total] < 0} {
                    fail "$where: cannot parse '$line'"
                }
                set ended [count $total]
            }
            default { fail "$where: cannot parse '$line'" }
        }
    }
    if {$planned eq ""} { fail "[file tail $path]: no plan line" }
    if {$ended eq ""} { fail "[file tail $path]: the test ended before its last check" }
    if {[dict size $seen] != $planned} { fail "[file tail $path]: [dict size $seen] checks of $planned planned" }
    if {$ended != [dict size $unknown]} { fail "[file tail $path]: unknown count $ended against [dict size $unknown] bits listed" }
    return [list [dict size $unknown] $notes]
}

set folder [run_folder]
lassign [read_bench [file join $folder logic_bench.log]] failures cycles bench_notes
lassign [read_bench [file join $folder logic_bench_skew.log]] skew_failures skew_cycles skew_notes
set failures [expr {$failures + $skew_failures}]
lappend bench_notes {*}$skew_notes
lassign [read_reset [file join $folder logic_reset.log]] unknown reset_notes
foreach note [concat $bench_notes $reset_notes] { puts $note }
puts "# $cycles cycles"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
