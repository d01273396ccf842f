#!/usr/bin/env tclsh
# Tests of benches/comparator_ready.tcl on records with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches comparator_ready.tcl]

# Each cycle is 50 ns with p2 from 25 to 49 ns. Both latch sides rise to
# 0.73 V by 25.5 ns and part at split ns (the winner to 1.2 V, the loser to
# 0.1 V, in 0.2 ns); ready rises through 0.6 V 25 ps after ready ns. A cycle
# is {winner split ready extra}, with winner p, n or none and extra one of
# flip (the latch turns over at 30 ns), glitch (ready low from 35 to 35.5 ns),
# stale (ready high from 20 ns on) or nothing.
set cycles {
    {p 25.6 26.0 {}}
    {n 26.0 25.8 {}}
    {p 25.6 26.0 flip}
    {none 0 0 {}}
    {n 25.6 26.2 glitch}
    {p 25.6 26.0 stale}
}

# points {time value} of one cycle's ready, latp and latn, in ns from its start
proc shapes {cycle} {
    lassign $cycle winner split ready extra
    set common {0 0 25.3 0 25.5 0.73}
    if {$winner eq "none"} {
        set high [concat $common {49.5 0.73 49.7 0}]
        set low $high
    } else {
        set high [concat $common [list $split 0.73 [expr {$split + 0.2}] 1.2]]
        set low [concat $common [list $split 0.73 [expr {$split + 0.2}] 0.1]]
        if {$extra eq "flip"} {
            lassign [list [concat $high {30 1.2 30.2 0.1}] [concat $low {30 0.1 30.2 1.2}]] high low
            lappend high 49.5 0.1 49.7 0
            lappend low 49.5 1.2 49.7 0
        } else {
            lappend high 49.5 1.2 49.7 0
            lappend low 49.5 0.1 49.7 0
        }
    }
    lassign [expr {$winner eq "n" ? [list $low $high] : [list $high $low]}] latp latn
    if {$winner eq "none"} {
        set line {0 0 49.9 0}
    } elseif {$extra eq "stale"} {
        set line {0 0 20 0 20.05 1.2 49.5 1.2 49.55 0}
    } else {
        set line [list 0 0 $ready 0 [expr {$ready + 0.05}] 1.2]
        if {$extra eq "glitch"} { lappend line 35 1.2 35.05 0 35.5 0 35.55 1.2 }
        lappend line 49.5 1.2 49.55 0
    }
    return [list $line $latp $latn]
}

proc at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc write_case {folder args} {
    global cycles
    array set option [list cycles $cycles common_ready 0 common_offset 0 drop {} garble 0 end 0]
    array set option $args
    file mkdir $folder

    set channel [open [file join $folder comparator_ready.dat] w]
    puts $channel "time v(outp) v(outn) v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)"
    set count [llength $option(cycles)]
    for {set k 0} {$k < $count} {incr k} {
        lassign [shapes [lindex $option(cycles) $k]] line latp latn
        set times {}
        foreach points [list $line $latp $latn] {
            foreach {t v} $points { lappend times $t }
        }
        for {set step 0} {$step < 500} {incr step} { lappend times [expr {$step * 0.1}] }
        foreach t [lsort -real -unique $times] {
            if {$t >= 50 || ($option(end) && $k == $count - 1 && $t > 40)} continue
            set p [at $latp $t]
            set n [at $latn $t]
            set row [list [expr {($k * 50 + $t) * 1e-9}] [expr {$p > 0.6 ? 1.2 : 0}] [expr {$n > 0.6 ? 1.2 : 0}] \
                [at $line $t] $p $n]
            if {$option(garble) && $k == 1 && $t == 26} { lset row 3 0.6x }
            puts $channel [join $row "  "]
        }
    }
    close $channel

    set channel [open [file join $folder comparator_ready.cfg] w]
    foreach {key value} [list period 50e-9 cycles $count p2_rise 25e-9 p2_fall 49e-9 vdd 1.2] {
        if {$key ne $option(drop)} { puts $channel "$key $value" }
    }
    close $channel

    set channel [open [file join $folder comparator_common.dat] w]
    puts $channel "v-sweep v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)"
    for {set step 0} {$step <= 24} {incr step} {
        set level [expr {$step * 0.05}]
        set ready [expr {$option(common_ready) && $level >= 0.65 ? 1.2 : 0.001}]
        puts $channel "$level $ready [expr {$level + $option(common_offset)}] $level"
    }
    close $channel
}

proc run {folder} {
    global script
    run_post $script $folder
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return NaN
}

set base [scratch_folder comparator_ready]

# known answers: cycles 2, 3, 5 and 6 are early, cycle 4 undecided
write_case $base/known
lassign [run $base/known] status figures output
check "known: runs" [expr {$status == 0}]
check "known: four early cycles" [expr {[figure $figures early_ready] == 4}]
check "known: one undecided cycle" [expr {[figure $figures undecided_cycles] == 1}]
check "known: slowest ready 1.225 ns" [near $figures slowest_ready_ns 1.225 0.002]
check "known: forced sweep quiet" [near $figures common_ready_max_v 0.001 0.0005]
check "known: cycle 2 both sides high" [regexp {cycle 2: ready 0.825 ns after p2, latch \w+, both sides high} $output]
check "known: cycle 3 flipped" [regexp {cycle 3: [^\n]*latch flipped after ready} $output]
check "known: cycle 5 ready fell" [regexp {cycle 5: [^\n]*ready fell inside p2} $output]
check "known: cycle 6 ready stale" [regexp {cycle 6: [^\n]*ready still high} $output]
check "known: cycle 1 clean, side p" [regexp {cycle 1: ready 1.025 ns after p2, latch p\n} $output]

# the slowest picked in both orders
write_case $base/reversed cycles [list {p 25.6 26.2 {}} {n 26.0 25.8 {}} {p 25.6 26.0 flip} {none 0 0 {}} \
    {n 25.6 26.0 glitch} {p 25.6 26.0 stale}]
lassign [run $base/reversed] status figures output
check "reversed: slowest ready 1.225 ns" [near $figures slowest_ready_ns 1.225 0.002]
check "reversed: four early cycles" [expr {[figure $figures early_ready] == 4}]

# a clean record counts nothing
write_case $base/clean cycles [list {p 25.6 26.0 {}} {n 25.7 26.1 {}}]
lassign [run $base/clean] status figures output
check "clean: no early cycle" [expr {$status == 0 && [figure $figures early_ready] == 0}]
check "clean: slowest ready 1.125 ns" [near $figures slowest_ready_ns 1.125 0.002]

# ready raised by the forced sweep counts once
write_case $base/common cycles [list {p 25.6 26.0 {}}] common_ready 1
lassign [run $base/common] status figures output
check "forced sweep: counted once" [expr {[figure $figures early_ready] == 1}]
check "forced sweep: ready 1.2 V" [near $figures common_ready_max_v 1.2 0.001]

# a force that the latch does not follow, or no decision at all, fails
write_case $base/unforced cycles [list {p 25.6 26.0 {}}] common_offset 0.05
lassign [run $base/unforced] status figures output
check "latch not forced: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/none cycles [list {none 0 0 {}} {none 0 0 {}}]
lassign [run $base/none] status figures output
check "no ready at all: fails" [expr {$status != 0 && [dict size $figures] == 0}]

# missing, short and garbled input
file mkdir $base/empty
lassign [run $base/empty] status figures output
check "missing files: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/nokey drop p2_fall
lassign [run $base/nokey] status figures output
check "missing key: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/garbled garble 1
lassign [run $base/garbled] status figures output
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/short end 1
lassign [run $base/short] status figures output
check "record cut short: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish comparator_ready $base
