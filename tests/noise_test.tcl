#!/usr/bin/env tclsh
# Tests of benches/noise.tcl on inputs with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches noise.tcl]

proc run {folder text} {
    global script
    file mkdir $folder
    if {$text ne ""} {
        set channel [open [file join $folder noise.cfg] w]
        puts -nonewline $channel $text
        close $channel
    }
    lrange [run_post $script $folder] 0 1
}

set base [scratch_folder noise]

# ratio 0.2 gives C_P / C_S = 0.25: sample 100 + 0.25 x 80 = 120 uV,
# amplify 400 / 4 = 100 uV, total hypot(120, 100) = 156.205 uV
lassign [run $base/known "sample_charge 100e-6\nsample_sum 80e-6\nratio 0.2\namplify_out 400e-6\ngain 4\n"] status figures
check "known: runs" [expr {$status == 0}]
check "known: sample 120 uV" [near $figures sample_uvrms 120.0 0.01]
check "known: amplify 100 uV" [near $figures amplify_uvrms 100.0 0.01]
check "known: total 156.205 uV" [near $figures input_uvrms 156.205 0.01]

# the larger phase in the other order: amplify 200 uV, sample 50 uV
lassign [run $base/other "sample_charge 50e-6\nsample_sum 0\nratio 0.25\namplify_out 800e-6\ngain 4\n"] status figures
check "other order: total 206.155 uV" [near $figures input_uvrms 206.155 0.01]
check "other order: no parasitic at ratio 1/4" [near $figures sample_uvrms 50.0 0.01]

# a ratio above 1/4 would need a negative parasitic capacitance
lassign [run $base/ratio "sample_charge 1e-6\nsample_sum 1e-6\nratio 0.3\namplify_out 1e-6\ngain 4\n"] status figures
check "impossible ratio: fails" [expr {$status != 0 && [dict size $figures] == 0}]

# missing and garbled input
lassign [run $base/none ""] status figures
check "missing file: fails" [expr {$status != 0 && [dict size $figures] == 0}]
lassign [run $base/nokey "sample_charge 1e-6\nratio 0.2\namplify_out 1e-6\ngain 4\n"] status figures
check "missing key: fails" [expr {$status != 0 && [dict size $figures] == 0}]
lassign [run $base/garbled "sample_charge 1e-6\nsample_sum x1\nratio 0.2\namplify_out 1e-6\ngain 4\n"] status figures
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish noise $base
