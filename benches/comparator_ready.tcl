#!/usr/bin/env tclsh
# Whether a comparator raised ready before its latch had decided
#
# Reads from the run folder ($SIGNOFF_DIR, or the first argument):
#   comparator_ready.dat  ngspice wrdata with wr_singlescale and wr_vecnames:
#                         time, v(outp) v(outn) v(ready) and the latch sides
#                         v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)
#   comparator_ready.cfg  "key value" lines: period cycles p2_rise p2_fall vdd
#   comparator_common.dat the dc sweep with both latch sides forced together,
#                         as v-sweep, v(ready) and the two sides
# In each cycle, between p2 rising and p2 falling, ready rises when it first
# crosses vdd/2 upwards. A cycle counts in early_ready when ready is already
# high as p2 rises, when both latch sides are above vdd/2 as ready rises, when
# the sign of latp - latn later differs from the one it had then, or when
# ready falls again before p2 does. A cycle in which ready never rises counts
# as undecided; it is left to the decoder's timeout. The forced sweep adds one
# to early_ready if ready passes vdd/2 at any level, and fails unless both
# sides follow the sweep within 10 mV.

set config_keys {period cycles p2_rise p2_fall vdd}
set columns {v(outp) v(outn) v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)}

proc fail {message} {
    puts stderr "comparator_ready: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

proc read_config {path} {
    global config_keys
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set config [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "$path: cannot parse '$line'"
        }
        dict set config [lindex $line 0] [lindex $line 1]
    }
    close $channel
    foreach key $config_keys {
        if {![dict exists $config $key]} { fail "$path: no $key" }
    }
    return $config
}

proc sign {x} { expr {$x > 0 ? 1 : ($x < 0 ? -1 : 0)} }

# value of column place between rows low and high at time t
proc between {rows low high place t} {
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $place]
    set v1 [lindex $rows $high $place]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

set folder [run_folder]
set config [read_config [file join $folder comparator_ready.cfg]]
dict with config {}
set rows [read_table [file join $folder comparator_ready.dat] time $columns]
if {[llength $rows] < 2} { fail "no record" }
set end [lindex $rows end 0]
if {$end < ($cycles - 1) * $period + $p2_fall} { fail "the record ends at $end s, before the last p2 falls" }
if {!($p2_rise < $p2_fall && $p2_fall <= $period && $cycles >= 1)} { fail "inconsistent cycle timing" }
set half [expr {$vdd / 2.0}]

set early 0
set undecided 0
set slowest ""
set index 0
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    set from [expr {$cycle * $period + $p2_rise}]
    set to [expr {$cycle * $period + $p2_fall}]
    while {$index < [llength $rows] - 1 && [lindex $rows $index+1 0] <= $from} { incr index }
    set faults {}

    # ready as p2 rises
    set ready_from [between $rows $index [expr {$index + 1}] 3 $from]
    if {$ready_from > $half} { lappend faults "ready still high" }

    # first rising crossing
    set rise ""
    set row $index
    while {$row < [llength $rows] - 1 && [lindex $rows $row 0] < $to} {
        set a [lindex $rows $row 3]
        set b [lindex $rows $row+1 3]
        if {$a <= $half && $b > $half && [lindex $rows $row+1 0] > $from} {
            set t0 [lindex $rows $row 0]
            set t1 [lindex $rows $row+1 0]
            set rise [expr {$t0 + ($t1 - $t0) * ($half - $a) / ($b - $a)}]
            break
        }
        incr row
    }

    if {$rise eq "" || $rise > $to} {
        if {$faults eq ""} {
            incr undecided
            puts "# cycle [expr {$cycle + 1}]: undecided"
            continue
        }
    } else {
        set latp [between $rows $row [expr {$row + 1}] 4 $rise]
        set latn [between $rows $row [expr {$row + 1}] 5 $rise]
        set side [sign [expr {$latp - $latn}]]
        if {$latp > $half && $latn > $half} { lappend faults "both sides high" }
        if {$side == 0} { lappend faults "no side ahead" }

        # the rest of p2: the latch keeps its side and ready stays high
        set flipped 0
        set fell 0
        for {set after [expr {$row + 1}]} {$after < [llength $rows] && [lindex $rows $after 0] <= $to} {incr after} {
            if {[sign [expr {[lindex $rows $after 4] - [lindex $rows $after 5]}]] != $side} { set flipped 1 }
            if {[lindex $rows $after 3] < $half} { set fell 1 }
        }
        if {$flipped} { lappend faults "latch flipped after ready" }
        if {$fell} { lappend faults "ready fell inside p2" }

        set delay [expr {($rise - $from) * 1e9}]
        if {$slowest eq "" || $delay > $slowest} { set slowest $delay }
    }

    set line "# cycle [expr {$cycle + 1}]: "
    if {$rise ne "" && $rise <= $to} {
        append line [format "ready %.3f ns after p2, latch %s" $delay [expr {$side > 0 ? "p" : ($side < 0 ? "n" : "even")}]]
    } else {
        append line "ready never rose"
    }
    if {$faults ne ""} {
        incr early
        append line ", " [join $faults ", "]
    }
    puts $line
}

if {$slowest eq ""} { fail "ready rose in no cycle, so nothing was judged" }

# both sides together at every level
set common [read_table [file join $folder comparator_common.dat] v-sweep \
    {v(ready) v(xdut.xcomparator.latp) v(xdut.xcomparator.latn)}]
if {[llength $common] < 10} { fail "comparator_common.dat: too few levels" }
if {[lindex $common 0 0] > 0.05 || [lindex $common end 0] < $vdd - 0.05} {
    fail "comparator_common.dat: the sweep does not cover 0 to vdd"
}
set highest ""
foreach row $common {
    lassign $row level ready latp latn
    if {abs($latp - $level) > 0.01 || abs($latn - $level) > 0.01} {
        fail "comparator_common.dat: the latch does not follow the force at $level V"
    }
    if {$highest eq "" || $ready > [lindex $highest 1]} { set highest [list $level $ready] }
}
lassign $highest level ready
if {$ready > $half} {
    incr early
    puts [format "# both sides forced to %.3f V: ready at %.3f V" $level $ready]
} else {
    puts [format "# both sides forced together: ready at most %.3f V (at %.3f V)" $ready $level]
}

puts "early_ready = $early"
puts "undecided_cycles = $undecided"
puts [format "common_ready_max_v = %.4f" $ready]
puts [format "slowest_ready_ns = %.4f" $slowest]
