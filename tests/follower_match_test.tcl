#!/usr/bin/env tclsh
# Tests of benches/follower_match.tcl on sweeps with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches follower_match.tcl]

# The inner output is gate - 0.9 V on both sides, swept over gates of 1.1 to
# 2.0 V, so the points inside 0.35 to 0.85 V lie evenly about 0.6 V. Replica less inner is a + b (fb - 0.6) on each side, with a
# square term c (fb - 0.6)^2 that the fit must see through: its mean over the
# window, c * 0.25^2 / 3 for evenly spread points, lands in the offset.
proc write_case {folder args} {
    array set option {ap 0.004 bp 0.002 an -0.003 bn -0.0005 c 0 from 1.1 to 2.0 garble 0 drop {}}
    array set option $args
    file mkdir $folder
    set channel [open [file join $folder follower_match.dat] w]
    puts $channel [join [lsearch -all -inline -not -exact {v-sweep v(fbp) v(outp) v(fbn) v(outn)} $option(drop)] "  "]
    set steps [expr {round(($option(to) - $option(from)) / 0.005)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set gate [expr {$option(from) + 0.005 * $step}]
        set fb [expr {$gate - 0.9}]
        set x [expr {$fb - 0.6}]
        set outp [expr {$fb + $option(ap) + $option(bp) * $x + $option(c) * $x * $x}]
        set outn [expr {$fb + $option(an) + $option(bn) * $x + $option(c) * $x * $x}]
        set row [list $gate $fb $outp $fb $outn]
        if {$option(drop) ne ""} { set row [lreplace $row 4 4] }
        if {$option(garble) && $step == 50} { lset row 2 0.5.1 }
        puts $channel [join $row "  "]
    }
    close $channel
}

set base [scratch_folder follower_match]

# known answers
write_case $base/known
lassign [run_post $script $base/known] status figures output
check "known: runs" [expr {$status == 0}]
check "known: offset p 4 mV" [near $figures offset_p_mv 4.0 1e-3]
check "known: offset n -3 mV" [near $figures offset_n_mv -3.0 1e-3]
check "known: differential offset 7 mV" [near $figures offset_diff_mv 7.0 1e-3]
check "known: slope p 0.2 %" [near $figures slope_p_pct 0.2 1e-4]
check "known: slope n -0.05 %" [near $figures slope_n_pct -0.05 1e-4]
check "known: differential slope 0.075 %" [near $figures slope_diff_pct 0.075 1e-4]

# sides swapped in the other order give the opposite differential offset
write_case $base/reversed ap -0.003 bp -0.0005 an 0.004 bn 0.002
lassign [run_post $script $base/reversed] status figures output
check "reversed: differential offset -7 mV" [near $figures offset_diff_mv -7.0 1e-3]
check "reversed: differential slope 0.075 %" [near $figures slope_diff_pct 0.075 1e-4]

# a square term moves the offset by its mean and leaves the slope
write_case $base/bowed c 0.048
lassign [run_post $script $base/bowed] status figures output
check "bowed: slope p still 0.2 %" [near $figures slope_p_pct 0.2 2e-3]
check "bowed: offset p 4 mV + 1 mV" [near $figures offset_p_mv 5.0 0.05]
check "bowed: differential offset 7 mV" [near $figures offset_diff_mv 7.0 1e-3]

# points outside 0.35 to 0.85 V are left out: a step outside moves nothing
write_case $base/wide from 0.9 to 2.3
lassign [run_post $script $base/wide] status figures output
check "wider sweep: same offset" [near $figures offset_p_mv 4.0 1e-3]

# a sweep that stops short of the window fails, as do missing and garbled input
write_case $base/short to 1.65
lassign [run_post $script $base/short] status figures output
check "short sweep: fails" [expr {$status != 0 && [dict size $figures] == 0}]
file mkdir $base/empty
lassign [run_post $script $base/empty] status figures output
check "missing file: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/nocolumn drop v(outn)
lassign [run_post $script $base/nocolumn] status figures output
check "missing column: fails" [expr {$status != 0 && [dict size $figures] == 0}]
write_case $base/garbled garble 1
lassign [run_post $script $base/garbled] status figures output
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish follower_match $base
