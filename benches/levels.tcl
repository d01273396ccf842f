#!/usr/bin/env tclsh
# The stage on transistors at 32 static input levels, for the model's agreement
#
# Usage: tclsh benches/levels.tcl FOLDER, with the signoff command
# environment (SIGNOFF_HEADER, SIGNOFF_NETLIST holding every cell, SIGNOFF_VDD).
# Writes FOLDER/levels.dat, one line "vin_v d residue_v" a level. The
# levels go in ascending order, four to a run, so each run starts with a
# warm-up cycle at its first level and then steps by at most 45 mV.

# Every D, within 1 mV of both full-scale ends, and 15 mV either side of
# each threshold (+-62.5, +-187.5, +-312.5 mV), well clear of the
# comparators' systematic offset at typical.
set levels {
    -0.499 -0.495 -0.475 -0.45 -0.40 -0.36 -0.3275 -0.2975
    -0.27 -0.23 -0.2025 -0.1725 -0.125 -0.0775 -0.0475 -0.02
    0.02 0.0475 0.0775 0.125 0.1725 0.2025 0.23 0.27
    0.2975 0.3275 0.36 0.40 0.45 0.475 0.495 0.499
}

proc fail {message} {
    puts stderr "levels: $message"
    exit 1
}

# D from the six comparator outputs, read against half the supply
proc decision {outputs vdd} {
    if {[llength $outputs] != 6} { error "expected six comparator outputs, got [llength $outputs]" }
    set high 0
    foreach level $outputs {
        if {![string is double -strict $level]} { error "comparator output '$level' is not a number" }
        if {$level > $vdd / 2} { incr high }
    }
    return [expr {$high - 3}]
}

# residue and D of each read cycle from one run's log: {cycle {d residue}}
proc read_results {path vdd cycles} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*Error|^\s*ERROR|no such vector|doAnalyses|simulation\(s\) aborted} $text line]} {
        error "$path: '[string trim $line]'"
    }
    set results [dict create]
    foreach line [regexp -all -inline -line {^level_result .*$} $text] {
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != 8} { error "$path: result line has [llength $words] values" }
        lassign $words cycle residue
        if {![string is integer -strict $cycle]} { error "$path: cycle '$cycle' is not a number" }
        if {![string is double -strict $residue]} { error "$path: residue '$residue' is not a number" }
        if {[dict exists $results $cycle]} { error "$path: cycle $cycle read twice" }
        dict set results $cycle [list [decision [lrange $words 2 end] $vdd] $residue]
    }
    foreach cycle $cycles {
        if {![dict exists $results $cycle]} { error "$path: no result for cycle $cycle" }
    }
    if {[dict size $results] != [llength $cycles]} { error "$path: [dict size $results] results, expected [llength $cycles]" }
    return $results
}

# piecewise-linear input: the first level from t = 0, each next one stepping
# in 100 ps at the start of its cycle
proc input_points {levels sign} {
    set points [list 0 [format %.6f [expr {0.6 + $sign * [lindex $levels 0] / 2.0}]]]
    set cycle 1
    foreach level $levels {
        set start [expr {$cycle * 50}]
        set previous [lindex $points end]
        lappend points ${start}n $previous [expr {$start + 0.1}]n [format %.6f [expr {0.6 + $sign * $level / 2.0}]]
        incr cycle
    }
    return [join $points " "]
}

# reads of each level's cycle: residue at 48.9 ns, D at 45 ns
proc measures {count} {
    set lines {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        set residue_at [expr {$cycle * 50 + 48.9}]n
        set decision_at [expr {$cycle * 50 + 45}]n
        lappend lines "meas tran outp$cycle find v(outp) at=$residue_at"
        lappend lines "meas tran outn$cycle find v(outn) at=$residue_at"
        lappend lines "let residue$cycle = outp$cycle - outn$cycle"
        set names {}
        for {set k 1} {$k <= 6} {incr k} {
            lappend lines "meas tran t${k}_$cycle find v(t$k) at=$decision_at"
            lappend names "\$&t${k}_$cycle"
        }
        lappend lines "echo \"level_result $cycle \$&residue$cycle [join $names " "]\""
    }
    return [join $lines \n]
}

# one deck a run: the signoff header and cells, the stage's upper levels
proc write_deck {path template levels root} {
    global env
    set count [llength $levels]
    set body [string map [list @INPUT_P@ [input_points $levels 1] @INPUT_N@ [input_points $levels -1] \
        @STOP@ [expr {$count * 50 + 49}]n @MEASURES@ [measures $count]] $template]
    if {[regexp {@[A-Z_]+@} $body field]} { error "template field $field not filled" }
    set channel [open $path w]
    puts $channel "SICARD stage at $levels V"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root circuits subadc.sp]"
    puts $channel ".include [file join $root circuits stage.sp]"
    puts $channel $body
    close $channel
}

# The processors this process may use: signoff sets OMP_NUM_THREADS=1 for
# ngspice, which plain nproc would report instead, so it is left out.
proc processors {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count]} { return 2 }
    return [expr {max(1, min(8, $count))}]
}

proc main {folder} {
    global env levels
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} { fail "cannot read $env($name)" }
    }
    set vdd $env(SIGNOFF_VDD)
    if {[auto_execok ngspice] eq ""} { fail "ngspice is not installed" }

    set channel [open [file join $root benches levels.sp]]
    set body [join [lrange [split [read $channel] \n] 1 end] \n]
    close $channel
    file mkdir $folder

    # runs of four levels and one thread each, as many at once as there are
    # processors
    set runs {}
    for {set first 0} {$first < [llength $levels]} {incr first 4} {
        lappend runs [lrange $levels $first [expr {$first + 3}]]
    }
    set running {}
    set index 0
    set width [processors]
    set results [dict create]
    while {$index < [llength $runs] || [llength $running] > 0} {
        while {$index < [llength $runs] && [llength $running] < $width} {
            set deck [file join $folder run_$index.sp]
            if {[catch {write_deck $deck $body [lindex $runs $index] $root} message]} { fail $message }
            set log [file join $folder run_$index.log]
            set pipe [open |[list ngspice -b -o $log $deck 2>@1] r]
            lappend running [list $pipe $index $log]
            incr index
        }
        lassign [lindex $running 0] pipe done log
        set running [lrange $running 1 end]
        # Drain the pipe before closing it: closing the read end first would
        # kill an ngspice that still writes its last lines.
        read $pipe
        if {[catch {close $pipe} message]} { fail "run $done: ngspice failed ($log): $message" }
        set run_levels [lindex $runs $done]
        set cycles {}
        for {set cycle 1} {$cycle <= [llength $run_levels]} {incr cycle} { lappend cycles $cycle }
        if {[catch {read_results $log $vdd $cycles} result]} { fail $result }
        foreach cycle $cycles level $run_levels {
            dict set results $level [dict get $result $cycle]
        }
    }

    set channel [open [file join $folder levels.dat] w]
    puts $channel "# vin_v d residue_v, stage on transistors, corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}]"
    foreach level $levels {
        lassign [dict get $results $level] d residue
        puts $channel [format "%.4f %d %.6f" $level $d $residue]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { fail "usage: tclsh benches/levels.tcl FOLDER" }
    main [lindex $argv 0]
}
