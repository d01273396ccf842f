#!/usr/bin/env tclsh
# Tests of benches/stage.tcl on records with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches stage.tcl]

# two cycles of 50 ns. vin 0.30 V (D = +2, ideal residue 0.200 V) and then
# -0.49 V (D = -3, ideal -0.460 V). The t lines hold the decision only from
# 26 to 49 ns, so a read at the wrong edge gives another D. The residue is
# off by error1 and error2 at 48.9 ns, it still moves by drift1 and drift2
# between 45.9 and 48.9 ns, and the common mode moves by cm1 and cm2 between
# 44.9 and 48.9 ns.
proc write_case {folder args} {
    array set option {error1 0.0015 error2 -0.0007 cm1 0.0008 cm2 0.0003 drift1 0.0002 drift2 -0.00012
        swap 0 codes {2 -3} charge_vdd -1e-9 charge_vddh -6e-10 drop {} garble 0 skip 0}
    array set option $args
    file mkdir $folder

    set vins {0.30 -0.49}
    set errors [list $option(error1) $option(error2)]
    set cms [list $option(cm1) $option(cm2)]
    set drifts [list $option(drift1) $option(drift2)]
    set names {time v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp_s) v(inn_s)}
    set channel [open [file join $folder stage.dat] w]
    puts $channel [join $names "  "]
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 1e-10}]
        set k [expr {min(1, int($t / 50e-9))}]
        set local [expr {$t - $k * 50e-9}]
        set vin [lindex $vins $k]
        set code [lindex $option(codes) $k]
        set ideal [expr {4 * $vin - $code * 0.5}]
        set residue [expr {$ideal + [lindex $errors $k]}]
        if {$local < 48.9e-9} {
            set residue [expr {$residue - [lindex $drifts $k] * min(1.0, (48.9e-9 - $local) / 3e-9)}]
        }
        if {$local < 25e-9} { set residue 0.0 }
        set cm [expr {0.6 + ($local > 44.9e-9 ? [lindex $cms $k] * ($local - 44.9e-9) / 4e-9 : 0)}]
        set outp [expr {$cm + $residue / 2}]
        set outn [expr {$cm - $residue / 2}]
        if {$option(swap)} { lassign [list $outn $outp] outp outn }
        set row [list $t $outp $outn]
        foreach j {1 2 3 4 5 6} {
            set high [expr {$j <= $code + 3 && $local > 26e-9 && $local < 49e-9}]
            lappend row [expr {$high ? 1.2 : 0.0}]
        }
        lappend row [expr {0.6 + $vin / 2}] [expr {0.6 - $vin / 2}]
        if {$option(garble) && $step == 500} { lset row 3 1.2x }
        puts $channel [join $row "  "]
    }
    close $channel

    set channel [open [file join $folder stage.cfg] w]
    foreach {key value} [list period 50e-9 cycles 2 skip $option(skip) residue_at 48.9e-9 decision_at 45e-9 \
            cm_from 44.9e-9 settle_from 45.9e-9 vref 0.5 vdd 1.2 vddh 3.3 charge_vdd $option(charge_vdd) \
            charge_vddh $option(charge_vddh) charge_window 400e-9] {
        if {$key ne $option(drop)} { puts $channel "$key $value" }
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

set base [scratch_folder stage]

# known answers
write_case $base/known
lassign [run $base/known] status figures output
check "known: runs" [expr {$status == 0}]
check "known: worst residue error 1.5 mV" [near $figures residue_error_mv 1.5 0.002]
check "known: no code error" [expr {[figure $figures code_errors] == 0}]
check "known: common-mode step 0.8 mV" [near $figures cm_settling_error_mv 0.8 0.002]
check "known: residue drift 0.2 mV" [near $figures residue_drift_mv 0.2 0.002]
check "known: power 3.0 + 4.95 mW" [near $figures power_mw 7.95 0.001]
check "known: cycle lines name D" [regexp {cycle 1: vin \+0.3000 V, D \+2} $output]

# the worst picked in both orders
write_case $base/reversed error1 -0.0007 error2 0.0015 cm1 0.0003 cm2 -0.0008 drift1 -0.00012 drift2 0.0002
lassign [run $base/reversed] status figures output
check "reversed: worst residue error 1.5 mV" [near $figures residue_error_mv 1.5 0.002]
check "reversed: common-mode step 0.8 mV" [near $figures cm_settling_error_mv 0.8 0.002]
check "reversed: residue drift 0.2 mV" [near $figures residue_drift_mv 0.2 0.002]

# swapped outputs must show as a large error, not pass
write_case $base/swapped swap 1
lassign [run $base/swapped] status figures output
check "swapped outputs: error of about 2 x 0.46 V" [near $figures residue_error_mv 921.4 1.0]

# a wrong decision is judged against the stage's own D and counted
write_case $base/wrongcode codes {1 -3} error1 0.0004
lassign [run $base/wrongcode] status figures output
check "wrong code: counted once" [expr {[figure $figures code_errors] == 1}]
check "wrong code: residue against own D" [near $figures residue_error_mv 0.7 0.002]

# a warm-up cycle is printed and not judged
write_case $base/warmup skip 1
lassign [run $base/warmup] status figures output
check "warm-up: only cycle 2 judged" [near $figures residue_error_mv 0.7 0.002]
check "warm-up: its line is labelled" [regexp {warm-up: vin \+0.3000 V} $output]
write_case $base/noskip skip 2
lassign [run $base/noskip] status figures output
check "nothing left to judge: fails" [expr {$status != 0 && [dict size $figures] == 0}]

# a rail that absorbs charge is no power figure
write_case $base/sign charge_vdd 1e-9 charge_vddh 6e-10
lassign [run $base/sign] status figures output
check "reversed charge: fails" [expr {$status != 0 && ![dict exists $figures power_mw]}]

# missing and garbled input
file mkdir $base/empty
lassign [run $base/empty] status figures output
check "missing files: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/nokey drop charge_vddh
lassign [run $base/nokey] status figures output
check "missing key: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/garbled garble 1
lassign [run $base/garbled] status figures output
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish stage $base
