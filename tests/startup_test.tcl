#!/usr/bin/env tclsh
# Tests of benches/startup.tcl on records with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches startup.tcl]

# A record from 0 to 15 us in 10 ns steps. Each output rises along a ramp
# and reaches its level at its own settling time; the start node is high
# until the given time and low after it.
proc write_record {path levels settle {start_off 9e-6} {garble 0}} {
    lassign $levels ibias vsink vgb power
    lassign $settle t_ibias t_vsink t_vgb
    set channel [open $path w]
    puts $channel "time ibias v(vsink) v(vgb) power v(xdut.start)"
    for {set k 0} {$k <= 1500} {incr k} {
        set t [expr {$k * 1e-8}]
        set row [list $t]
        foreach level [list $ibias $vsink $vgb] settle [list $t_ibias $t_vsink $t_vgb] {
            lappend row [expr {$t >= $settle ? $level : $level * $t / $settle}]
        }
        lappend row $power [expr {$t < $start_off ? 0.6 : 0.005}]
        if {$garble && $k == 700} { lset row 2 0.9.2 }
        puts $channel [join $row " "]
    }
    close $channel
}

proc write_case {folder args} {
    array set option {reference {20e-6 0.93 1.55 270e-6} ramp {20e-6 0.93 1.55 270e-6}
        settle {10.4e-6 10.2e-6 10.7e-6} start_off 9e-6 config "ramp_end 10e-6" garble 0}
    array set option $args
    file mkdir $folder
    write_record $folder/startup_reference.dat $option(reference) {6e-6 6e-6 6e-6}
    write_record $folder/startup_ramp.dat $option(ramp) $option(settle) $option(start_off) $option(garble)
    set channel [open $folder/startup.cfg w]
    puts $channel $option(config)
    close $channel
}

proc run {folder} {
    global script
    lrange [run_post $script $folder] 0 1
}

set base [scratch_folder startup]

# vgb settles last, at 10.7 us; it is within 2 % from 0.98 of that, 10.486 us
write_case $base/known
lassign [run $base/known] status figures
check "known: runs" [expr {$status == 0}]
check "known: delay 0.486 us after the ramp" [near $figures delay_us 0.486 0.011]
check "known: reference current 20 uA" [near $figures ibias_ua 20.0 1e-3]
check "known: power 270 uW" [near $figures power_uw 270.0 1e-3]

# the slowest output first instead of last
write_case $base/order settle {10.9e-6 10.2e-6 10.4e-6}
lassign [run $base/order] status figures
check "slowest first: delay 0.682 us" [near $figures delay_us 0.682 0.011]

# all settled during the ramp: 0, not negative
write_case $base/early settle {5e-6 5e-6 5e-6}
lassign [run $base/early] status figures
check "settled in the ramp: 0 us" [near $figures delay_us 0.0 1e-9]

# a loop that never starts: its dead levels are its own final values, but
# the live reference shows it
write_case $base/dead ramp {1e-9 0.13 0.74 0.2e-6} settle {1e-6 1e-6 1e-6}
lassign [run $base/dead] status figures
check "dead loop: fails the 1 us row" [expr {[dict exists $figures delay_us] && [dict get $figures delay_us] > 1}]

# a reference that never went live
write_case $base/deadref reference {1e-9 0.13 0.74 0.2e-6}
lassign [run $base/deadref] status figures
check "dead reference: 99" [near $figures delay_us 99 0]

# start-up still injecting at the end
write_case $base/injecting start_off 20e-6
lassign [run $base/injecting] status figures
check "injector still on: 99" [near $figures delay_us 99 0]

# missing and garbled input
write_case $base/noconfig config "ramp_end"
lassign [run $base/noconfig] status figures
check "garbled config: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/garbled garble 1
lassign [run $base/garbled] status figures
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]
file mkdir $base/empty
lassign [run $base/empty] status figures
check "missing files: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish startup $base
