#!/usr/bin/env tclsh
# Tests of benches/mdac_match.tcl on capacitor lists with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches mdac_match.tcl]

# Cf is 250 fF on the positive side and 251 fF on the negative one. The
# positive half units are 125 fF but for unit 2 (126 fF) and unit 5
# (124.5 fF); the negative ones are all 125 fF.
proc write_case {folder args} {
    array set option {unit2 126e-15 unit5 124.5e-15 feedback 250e-15 drop {} twice {} garble 0}
    array set option $args
    file mkdir $folder
    set channel [open [file join $folder mdac_match.dat] w]
    puts $channel "* capacitor, positive side, negative side (F)"
    foreach name {unit1 unit2 unit3 unit4 unit5 unit6 feedback} {
        set positive [expr {[info exists option($name)] ? $option($name) : 125e-15}]
        set negative [expr {$name eq "feedback" ? 251e-15 : 125e-15}]
        if {$option(garble) && $name eq "unit3"} { set negative 1.25E-13x }
        if {$name ne $option(drop)} { puts $channel "$name $positive $negative" }
        if {$name eq $option(twice)} { puts $channel "$name $positive $negative" }
    }
    close $channel
}

set base [scratch_folder mdac_match]

# known answers
write_case $base/known
lassign [run_post $script $base/known] status figures output
check "known: runs" [expr {$status == 0}]
check "known: unit 1 p exact" [near $figures unit1_p_pct 0.0 1e-4]
check "known: unit 2 p +0.8 %" [near $figures unit2_p_pct 0.8 1e-4]
check "known: unit 5 p -0.4 %" [near $figures unit5_p_pct -0.4 1e-4]
check "known: gain p +0.05 %" [near $figures gain_p_pct 0.05 1e-4]
check "known: Cf p 250 fF" [near $figures feedback_p_ff 250.0 1e-3]
check "known: unit 4 n -0.398 %" [near $figures unit4_n_pct [expr {(250.0 / 251 - 1) * 100}] 1e-4]
check "known: gain n" [near $figures gain_n_pct [expr {((251 + 750.0) / 251 / 4 - 1) * 100}] 1e-4]

# a larger Cf lowers every ratio
write_case $base/large feedback 252e-15
lassign [run_post $script $base/large] status figures output
check "larger Cf: unit 1 p -0.794 %" [near $figures unit1_p_pct [expr {(250.0 / 252 - 1) * 100}] 1e-4]

# a capacitor missing, twice, out of range or garbled fails
write_case $base/missing drop feedback
lassign [run_post $script $base/missing] status figures output
check "missing Cf: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/twice twice unit4
lassign [run_post $script $base/twice] status figures output
check "unit twice: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/negative unit2 -126e-15
lassign [run_post $script $base/negative] status figures output
check "negative capacitor: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/garbled garble 1
lassign [run_post $script $base/garbled] status figures output
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]
file mkdir $base/empty
lassign [run_post $script $base/empty] status figures output
check "missing file: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish mdac_match $base
