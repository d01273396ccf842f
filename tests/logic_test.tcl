#!/usr/bin/env tclsh
# Tests of benches/logic_post.tcl on simulator logs with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches logic_post.tcl]

set checks {lines_exclusive lines_gated ready_output lines_complete stage_ready lines_decisions
    lines_frozen backend_code stage_code word_exact word_ideal reset_clears}
set reaches {d-3 d-2 d-1 d0 d1 d2 d3 word_zero word_full below0 above0 below1 above1 below2 above2
    below3 above3 below4 above4 below5 above5 timeout timeout_late_high timeout_held_all_phase
    reset_recovered}

# A bench log of 1440 cycles. failed and evaluated map a check to its
# counts (default 1000 evaluated, 0 failed), reached maps a case to its count
# (default 5). edit is a list of {pattern replacement} applied to the text.
proc bench_log {path args} {
    global checks reaches
    array set option {failed {} evaluated {} reached {} fails {} end 1 edit {}}
    array set option $args
    set lines [list "logic_bench: plan cycles 1440"]
    foreach line $option(fails) { lappend lines "logic_bench: fail $line" }
    foreach name $checks {
        set runs [expr {[dict exists $option(evaluated) $name] ? [dict get $option(evaluated) $name] : 1000}]
        set misses [expr {[dict exists $option(failed) $name] ? [dict get $option(failed) $name] : 0}]
        lappend lines "logic_bench: check $name $runs $misses"
    }
    foreach name $reaches {
        set times [expr {[dict exists $option(reached) $name] ? [dict get $option(reached) $name] : 5}]
        lappend lines "logic_bench: reached $name $times"
    }
    if {$option(end)} {
        lappend lines "logic_bench: end cycles 1440" "- benches/logic_bench.sv:333: Verilog \$finish" \
            "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28"
    }
    set text [join $lines \n]
    foreach {pattern replacement} $option(edit) { regsub -line $pattern $text $replacement text }
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A reset log of eight vectors; unknown maps "vector phase" to its x bits.
proc reset_log {path args} {
    array set option {unknown {} end 1 edit {}}
    array set option $args
    set lines [list "logic_reset: plan checks 16"]
    set distinct [dict create]
    for {set k 0} {$k < 8} {incr k} {
        foreach phase {asserted released} {
            set bits [expr {[dict exists $option(unknown) "$k $phase"] ? [dict get $option(unknown) "$k $phase"] : {}}]
            foreach bit $bits { dict set distinct $bit 1 }
            lappend lines [string trimright "logic_reset: check $k $phase unknown [llength $bits] [join $bits]"]
        }
    }
    if {$option(end)} {
        lappend lines "logic_reset: end outputs 26 unknown [dict size $distinct]" \
            "benches/logic_reset.sv:88: \$finish called at 48 (1s)"
    }
    set text [join $lines \n]
    foreach {pattern replacement} $option(edit) { regsub -line $pattern $text $replacement text }
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc write_case {folder args} {
    array set option {bench {} skew {} reset {}}
    array set option $args
    file mkdir $folder
    bench_log $folder/logic_bench.log {*}$option(bench)
    bench_log $folder/logic_bench_skew.log {*}$option(skew)
    reset_log $folder/logic_reset.log {*}$option(reset)
}

proc run {folder} {
    global script
    run_post $script $folder
}

proc failed_plainly {result} {
    lassign $result status figures
    expr {$status != 0 && [dict size $figures] == 0}
}

set base [scratch_folder logic]

# a clean run
write_case $base/clean
lassign [run $base/clean] status figures output
check "clean: runs" [expr {$status == 0}]
check "clean: no failure" [near $figures failures 0 0]
check "clean: no unknown output" [near $figures unknown_outputs 0 0]

# known answer: 3 + 2 failed checks, one check never run, one case missed;
# word[0] unknown in two checks and up[1] in one
write_case $base/known \
    bench [list failed {lines_gated 3 word_exact 2} evaluated {lines_frozen 0} reached {timeout_late_high 0} \
        fails {"1249.500 lines_gated up 000001 dn 000000 before ready" "3549.500 word_exact word 212, expected 84"}] \
    reset [list unknown {{0 asserted} {word[0]} {0 released} {word[0] up[1]}}]
lassign [run $base/known] status figures output
check "known: runs" [expr {$status == 0}]
check "known: seven failures" [near $figures failures 7 0]
check "known: two unknown output bits" [near $figures unknown_outputs 2 0]
check "known: failure printed" [regexp {# fail 1249.500 lines_gated up 000001} $output]
check "known: missed case named" [regexp {# case timeout_late_high never reached} $output]
check "known: idle check named" [regexp {# check lines_frozen was never evaluated} $output]
check "known: unknown bits named" [regexp {# reset vector 0 released: word\[0\] up\[1\]} $output]

# failures spread over the other checks add up
write_case $base/spread bench [list failed {lines_exclusive 1 reset_clears 4 stage_code 10}]
lassign [run $base/spread] status figures output
check "spread: fifteen failures" [near $figures failures 15 0]

# the skewed clock's run adds its own failures
write_case $base/skewed bench [list failed {stage_code 2}] skew [list failed {stage_code 6 word_exact 6}]
lassign [run $base/skewed] status figures output
check "skewed: fourteen failures" [near $figures failures 14 0]
write_case $base/noskew
file delete $base/noskew/logic_bench_skew.log
check "no skewed log: fails" [failed_plainly [run $base/noskew]]

# missing logs
file mkdir $base/empty
check "no logs: fails" [failed_plainly [run $base/empty]]
write_case $base/nobench
file delete $base/nobench/logic_bench.log
check "no bench log: fails" [failed_plainly [run $base/nobench]]
write_case $base/noreset
file delete $base/noreset/logic_reset.log
check "no reset log: fails" [failed_plainly [run $base/noreset]]

# runs that end early
write_case $base/short bench {end 0}
check "bench cut short: fails" [failed_plainly [run $base/short]]
write_case $base/fewer bench {edit {{end cycles 1440} {end cycles 700}}}
check "fewer cycles than planned: fails" [failed_plainly [run $base/fewer]]
write_case $base/resetshort reset {end 0}
check "reset test cut short: fails" [failed_plainly [run $base/resetshort]]
write_case $base/resetfewer reset {edit {{^logic_reset: check 7 released.*$} {}}}
check "reset check missing: fails" [failed_plainly [run $base/resetfewer]]

# garbled output
write_case $base/garbled bench {edit {{check word_exact 1000 0} {check word_exact 1000 O}}}
check "garbled count: fails" [failed_plainly [run $base/garbled]]
write_case $base/nocheck bench {edit {{^logic_bench: check word_ideal.*$} {}}}
check "check line missing: fails" [failed_plainly [run $base/nocheck]]
write_case $base/nocase bench {edit {{^logic_bench: reached d2 .*$} {}}}
check "case line missing: fails" [failed_plainly [run $base/nocase]]
write_case $base/stranger bench {edit {{check lines_gated} {check lines_gate}}}
check "unknown check name: fails" [failed_plainly [run $base/stranger]]
write_case $base/overcount bench {failed {stage_code 1200}}
check "more failed than evaluated: fails" [failed_plainly [run $base/overcount]]
write_case $base/unbooked bench {fails {"100.000 stage_code code 1, expected 0"}}
check "failure printed but not counted: fails" [failed_plainly [run $base/unbooked]]
write_case $base/stray bench {edit {{^logic_bench: plan cycles 1440$} "logic_bench: plan cycles 1440\nlogic_bench: ok"}}
check "unparsed bench line: fails" [failed_plainly [run $base/stray]]
write_case $base/simerror bench {edit {{^logic_bench: end} "%Error: logic_bench.sv:80: Assertion failed\nlogic_bench: end"}}
check "simulator error line: fails" [failed_plainly [run $base/simerror]]
write_case $base/resetgarbled reset {unknown {{3 asserted} {word[0] word[1]}} edit {{unknown 2 word} {unknown 3 word}}}
check "reset count against its list: fails" [failed_plainly [run $base/resetgarbled]]
write_case $base/resetname reset {unknown {{3 asserted} {wrod[0]}}}
check "reset bit not an output: fails" [failed_plainly [run $base/resetname]]
write_case $base/resettotal reset {edit {{outputs 26 unknown 0} {outputs 26 unknown 1}}}
check "reset total against its list: fails" [failed_plainly [run $base/resettotal]]

finish logic $base
