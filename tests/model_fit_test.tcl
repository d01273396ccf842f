#!/usr/bin/env tclsh
# Tests of benches/model_fit.tcl on records with known answers

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches model_fit.tcl]

proc field {result name} {
    if {![dict exists $result $name]} { return "" }
    return [dict get $result $name]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set base [scratch_folder model_fit]

# capacitors: Cf 0.4 pF and 0.44 pF, half units 0.22 and 0.2 pF, half unit 3
# 0.24 pF on the positive side
proc capacitors {folder {skip ""} {extra ""}} {
    set text "cf 4e-13 4.4e-13\n"
    foreach plate {b1 b2 b3 b4 b5 b6} {
        if {$plate eq $skip} continue
        set positive [expr {$plate eq "b3" ? 2.4e-13 : 2.2e-13}]
        append text "$plate $positive 2e-13\n"
    }
    write [file join $folder capacitors.dat] $text$extra
}
capacitors $base/caps
set result [value {read_capacitors $base/caps}]
set even [expr {(0.55 + 2.0 / 4.4) / 2}]
set third [expr {(0.6 + 2.0 / 4.4) / 2}]
check "capacitors: weight 1" [close_to [lindex [field $result dac_weight] 0] $even 1e-9]
check "capacitors: weight 3" [close_to [lindex [field $result dac_weight] 2] $third 1e-9]
check "capacitors: gain" [close_to [field $result gain] [expr {1 + 5 * $even + $third}] 1e-9]
capacitors $base/caps_missing b4
check "capacitors: a plate missing fails" [fails {read_capacitors $base/caps_missing}]
capacitors $base/caps_twice "" "b2 2.2e-13 2e-13\n"
check "capacitors: a plate twice fails" [fails {read_capacitors $base/caps_twice}]
capacitors $base/caps_garbled "" "b7 x 2e-13\n"
check "capacitors: garbled fails" [fails {read_capacitors $base/caps_garbled}]
write $base/caps_zero/capacitors.dat "cf 4e-13 0\nb1 1 1\nb2 1 1\nb3 1 1\nb4 1 1\nb5 1 1\nb6 1 1\n"
check "capacitors: no capacitance fails" [fails {read_capacitors $base/caps_zero}]
check "capacitors: no file fails" [fails {read_capacitors $base/none}]

# timeout: 1.8 ns from p2 to the timeout line
write $base/timeout/timeout.cfg "p2 1.05e-9\nlate 2.85e-9\nready 3.1e-9\nline 3.2e-9\n"
check "timeout: 1.8 ns" [close_to [field [value {read_timeout $base/timeout}] timeout] 1.8e-9 1e-15]
write $base/timeout_never/timeout.cfg "p2 1.05e-9\nlate -1\nready -1\nline -1\n"
check "timeout: no timeout fails" [fails {read_timeout $base/timeout_never}]
write $base/timeout_short/timeout.cfg "p2 1.05e-9\nlate 2.85e-9\nready 3.1e-9\n"
check "timeout: missing key fails" [fails {read_timeout $base/timeout_short}]

# A comparator search as the deck runs it, with a known trip point and
# decision time 0.7 ns + 0.03 ns ln(1 mV / overdrive); within 0.2 mV the
# latch stays undecided and the step counts as low.
proc search {folder threshold trip args} {
    array set option {steps 9 garble 0 disagree 0}
    array set option $args
    set span 0.128
    set low [expr {$threshold - $span}]
    set high [expr {$threshold + $span}]
    set text ""
    for {set step 0} {$step < $option(steps)} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {$option(garble) && $step == 4} { set middle [expr {$middle + 0.001}] }
        set overdrive [expr {$middle - $trip}]
        if {abs($overdrive) < 2e-4} {
            set line "$middle 0.01 0.01 0 -1"
            set high_side 0
        } else {
            set ready [expr {25.05e-9 + 0.7e-9 + 0.03e-9 * log(1e-3 / abs($overdrive))}]
            set high_side [expr {$overdrive > 0}]
            set line [expr {$high_side ? "$middle 1.2 0 1.2 $ready" : "$middle 0 1.2 1.2 $ready"}]
        }
        if {$option(disagree) && $step == 2} { set line "$middle 1.2 0 1.2 -1" }
        append text $line\n
        if {$high_side} { set high $middle } else { set low $middle }
    }
    write [file join $folder comparator.dat] $text
    write [file join $folder comparator.cfg] "threshold $threshold\nspan $span\nsupply 1.2\np2 25.05e-9\n"
}
search $base/plus 0.3125 0.3171
set plus [value {read_comparator $base/plus}]
check "comparator: trip 317.1 mV" [close_to [field $plus trip] 0.3171 2.5e-4]
check "comparator: resolution 0.5 mV" [close_to [field $plus resolution] 0.0005 1e-9]
search $base/minus -0.1875 -0.1902
set minus [value {read_comparator $base/minus}]
check "comparator: trip -190.2 mV" [close_to [field $minus trip] -0.1902 2.5e-4]
set points [concat [field $plus points] [field $minus points]]
set decision [value {fit_decision $points}]
check "decision: 0.7 ns at 1 mV" [close_to [field $decision decision_time] 0.7e-9 2e-12]
check "decision: regeneration 0.03 ns" [close_to [field $decision regeneration] 0.03e-9 1e-12]
search $base/edge 0.3125 0.5
check "comparator: trip beyond the span fails" [fails {read_comparator $base/edge}]
search $base/garbled 0.3125 0.3171 garble 1
check "comparator: step off the middle fails" [fails {read_comparator $base/garbled}]
search $base/few 0.3125 0.3171 steps 4
check "comparator: four steps fail" [fails {read_comparator $base/few}]
search $base/disagree 0.3125 0.3171 disagree 1
check "comparator: ready against outputs fails" [fails {read_comparator $base/disagree}]

# decision fit: points under 1 mV are left out, and the time must grow as
# the overdrive falls
set exact {}
foreach overdrive {0.064 -0.032 0.016 -0.008 0.004 0.002} {
    lappend exact [list $overdrive [expr {0.5e-9 + 0.05e-9 * log(1e-3 / abs($overdrive))}]]
}
set decision [value {fit_decision [concat $exact {{0.0001 9e-9}}]}]
check "decision: 0.5 ns at 1 mV, small overdrive left out" [close_to [field $decision decision_time] 0.5e-9 1e-15]
check "decision: regeneration 0.05 ns" [close_to [field $decision regeneration] 0.05e-9 1e-15]
set falling [lmap point $exact { list [lindex $point 0] [expr {1.2e-9 - [lindex $point 1]}] }]
check "decision: falling time fails" [fails {fit_decision $falling}]
check "decision: three points fail" [fails {fit_decision [lrange $exact 0 2]}]

# Amplify state, ac: loop gain T = 3000 (fbc = -T fbm), Cf over the
# summing node 0.225, replica 1 / (1 + j w 0.5 ns) against the inner output.
proc amplify_ac {folder args} {
    array set option {gain 3000.0 ratio 0.225 tau 0.5e-9 from 1e3 drop {}}
    array set option $args
    set names {v(fbcp) v(fbcn) v(fbmp) v(fbmn) v(outp) v(outn) v(sump) v(sumn)}
    set header [list frequency]
    foreach name $names {
        if {$name ne $option(drop)} { lappend header $name $name }
    }
    set text [join $header "  "]\n
    set pi [expr {acos(-1)}]
    foreach frequency [list $option(from) 1e4 1e5 3e5 1e6 5e6 1e7 2e7 1e8] {
        # injection of 1 V: fbm - fbc = 1, fbc = -T fbm
        set fbm [expr {1 / (1 + $option(gain))}]
        set fbc [expr {-$option(gain) * $fbm}]
        set w [expr {2 * $pi * $frequency * $option(tau)}]
        set out_re [expr {$fbc / (1 + $w * $w)}]
        set out_im [expr {-$fbc * $w / (1 + $w * $w)}]
        set sum [expr {$option(ratio) * $fbm}]
        set values [list $frequency]
        foreach {name re im} [list v(fbcp) [expr {$fbc / 2}] 0 v(fbcn) [expr {-$fbc / 2}] 0 \
                v(fbmp) [expr {$fbm / 2}] 0 v(fbmn) [expr {-$fbm / 2}] 0 \
                v(outp) [expr {$out_re / 2}] [expr {$out_im / 2}] v(outn) [expr {-$out_re / 2}] [expr {-$out_im / 2}] \
                v(sump) [expr {$sum / 2}] 0 v(sumn) [expr {-$sum / 2}] 0] {
            if {$name ne $option(drop)} { lappend values $re $im }
        }
        append text [join $values "  "]\n
    }
    write [file join $folder amplify_ac.dat] $text
}
amplify_ac $base/ac
set ac [value {read_amplify_ac $base/ac}]
check "ac: loop gain 3000" [close_to [field $ac loop_gain] 3000.0 1e-6]
check "ac: ratio 0.225" [close_to [field $ac ratio] 0.225 1e-9]
check "ac: replica lag 0.5 ns" [close_to [field $ac replica_tau] 0.5e-9 1e-15]
amplify_ac $base/ac_positive gain -3000.0
check "ac: positive feedback fails" [fails {read_amplify_ac $base/ac_positive}]
amplify_ac $base/ac_high from 5e3
check "ac: no point at 1 kHz fails" [fails {read_amplify_ac $base/ac_high}]
amplify_ac $base/ac_column drop v(sumn)
check "ac: missing column fails" [fails {read_amplify_ac $base/ac_column}]

# Amplify state, dc: inner = ideal (1 - 1/3000) + 0.1 mV + 20 mV (ideal / 0.6)^9,
# replica = inner + 1 mV + 0.02 % of inner
proc amplify_dc {folder args} {
    array set option {from 0.2 to -0.2 garble 0}
    array set option $args
    set text "v-sweep  v(fbcp)  v(fbcn)  v(outp)  v(outn)  v(drivep)  v(driven)\n"
    set steps [expr {round(($option(from) - $option(to)) / 0.00333333)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set drive [expr {$option(from) - 0.00333333 * $k}]
        set ideal [expr {-3 * $drive}]
        set inner [expr {$ideal * (1 - 1 / 3000.0) + 1e-4 + 0.02 * ($ideal / 0.6) ** 9}]
        set replica [expr {$inner + 1e-3 + 2e-4 * $inner}]
        set row [list $drive [expr {0.6 + $inner / 2}] [expr {0.6 - $inner / 2}] \
            [expr {0.6 + $replica / 2}] [expr {0.6 - $replica / 2}] [expr {0.14 + $drive / 2}] [expr {0.14 - $drive / 2}]]
        if {$option(garble) && $k == 10} { lset row 3 nan0 }
        append text [join $row "  "]\n
    }
    write [file join $folder amplify_dc.dat] $text
}
amplify_dc $base/dc
set dc [value {read_amplify_dc $base/dc}]
set table [field $dc compression]
proc table_at {table level} {
    foreach point $table {
        if {abs([lindex $point 0] - $level) < 1e-4} { return [lindex $point 1] }
    }
    return ""
}
check "dc: replica offset 1 mV" [close_to [field $dc replica_offset] 1e-3 1e-6]
check "dc: replica slope 0.02 %" [close_to [field $dc replica_slope] 2e-4 1e-6]
check "dc: linear part near -1/3000" [close_to [field $dc dc_slope] [expr {-1 / 3000.0}] 2e-5]
check "dc: compression at 0 is the offset" [close_to [table_at $table 0.0] 1e-4 2e-6]
check "dc: compression at +0.6 V, 20 mV" [close_to [table_at $table 0.6] 0.0201 4e-4]
check "dc: compression at -0.6 V, -20 mV" [close_to [table_at $table -0.6] -0.0199 4e-4]
check "dc: compression table rises in level" [expr {[llength $table] > 100 && [lindex $table 0 0] < [lindex $table end 0]}]
amplify_dc $base/dc_narrow from 0.1 to -0.1
check "dc: sweep short of 0.55 V fails" [fails {read_amplify_dc $base/dc_narrow}]
amplify_dc $base/dc_garbled garble 1
check "dc: garbled fails" [fails {read_amplify_dc $base/dc_garbled}]

# One cycle: the lines move at 26 ns and the inner output slews at 0.25 V/ns
# from 0 until 0.45 V short of 0.5 V, then settles with 1.8 ns.
proc cycle {folder args} {
    array set option {step 0.5 tau 1.8e-9 slew 0.25e9 shuffle 0 ring 0}
    array set option $args
    set text "time  v(fbp)  v(fbn)  v(outp)  v(outn)\n"
    set size [expr {abs($option(step))}]
    set sign [expr {$option(step) < 0 ? -1 : 1}]
    set linear [expr {$option(slew) * $option(tau)}]
    set ramp [expr {$size > $linear ? ($size - $linear) / $option(slew) : 0}]
    set times {}
    for {set t 0.0} {$t <= 49.5e-9} {set t [expr {$t + 50e-12}]} { lappend times $t }
    if {$option(shuffle)} { set times [lreplace $times 100 101 [lindex $times 101] [lindex $times 100]] }
    foreach t $times {
        set u [expr {$t - 26e-9}]
        if {$u <= 0} {
            set inner 0.0
        } elseif {$u < $ramp} {
            set inner [expr {$option(slew) * $u}]
        } elseif {$option(ring)} {
            set inner [expr {$size * (1 - exp(-$u / $option(tau)) * cos(2 * acos(-1) * $u / 5e-9))}]
        } else {
            set inner [expr {$size - min($size, $linear) * exp(-($u - $ramp) / $option(tau))}]
        }
        set inner [expr {$sign * $inner}]
        append text [join [list $t [expr {0.6 + $inner / 2}] [expr {0.6 - $inner / 2}] \
            [expr {0.6 + $inner / 2}] [expr {0.6 - $inner / 2}]] "  "]\n
    }
    write [file join $folder cycle.dat] $text
    write [file join $folder cycle.cfg] "lines 26e-9\njudged 49e-9\n"
}
cycle $base/cycle
set settling [value {read_cycle $base/cycle}]
check "cycle: tau 1.8 ns" [close_to [field $settling tau] 1.8e-9 0.02e-9]
check "cycle: slew 0.25 V/ns" [close_to [field $settling slew] 0.25e9 0.005e9]
check "cycle: step 0.5 V" [close_to [field $settling step] 0.5 1e-5]
cycle $base/cycle_negative step -0.5
set settling [value {read_cycle $base/cycle_negative}]
check "cycle: falling step, tau 1.8 ns" [close_to [field $settling tau] 1.8e-9 0.02e-9]
check "cycle: falling step, slew 0.25 V/ns" [close_to [field $settling slew] 0.25e9 0.005e9]
cycle $base/cycle_ringing ring 1
set settling [value {read_cycle $base/cycle_ringing}]
check "cycle: ringing, tau of the envelope" [close_to [field $settling tau] 1.8e-9 0.3e-9]
cycle $base/cycle_slow tau 2.5e-9 ring 1
set settling [value {read_cycle $base/cycle_slow}]
check "cycle: ringing, slower envelope" [close_to [field $settling tau] 2.5e-9 0.3e-9]
cycle $base/cycle_small step 0.1
check "cycle: a 0.1 V step fails" [fails {read_cycle $base/cycle_small}]
cycle $base/cycle_shuffled shuffle 1
check "cycle: time going back fails" [fails {read_cycle $base/cycle_shuffled}]
check "cycle: no record fails" [fails {read_cycle $base/none}]

# conversions of the model's bench
write $base/conversions.txt "0.1 0 0.4 640\n-0.2 -1 -0.3 332\n"
check "conversions: two read" [expr {[llength [value {read_conversions $base/conversions.txt 2}]] == 2}]
check "conversions: count short fails" [fails {read_conversions $base/conversions.txt 3}]
write $base/conversions_code.txt "0.1 0 0.4 1024\n"
check "conversions: code 1024 fails" [fails {read_conversions $base/conversions_code.txt 1}]
write $base/conversions_d.txt "0.1 4 0.4 640\n"
check "conversions: D of 4 fails" [fails {read_conversions $base/conversions_d.txt 1}]
write $base/conversions_fields.txt "0.1 0 640\n"
check "conversions: three fields fail" [fails {read_conversions $base/conversions_fields.txt 1}]

# transistor levels, with comments
write $base/levels.dat "# vin_v d residue_v\n0.1 0 0.4\n\n-0.2 -1 -0.3\n# end\n"
set levels [value {read_levels $base/levels.dat 2}]
check "levels: two read past comments" [expr {[llength $levels] == 2 && [lindex $levels 1 2] == -0.3}]
check "levels: count short fails" [fails {read_levels $base/levels.dat 32}]
write $base/levels_garbled.dat "0.1 0 0.4x\n"
check "levels: garbled residue fails" [fails {read_levels $base/levels_garbled.dat 1}]
write $base/levels_d.dat "0.1 0.5 0.4\n"
check "levels: D of 0.5 fails" [fails {read_levels $base/levels_d.dat 1}]
check "levels: no file fails" [fails {read_levels $base/none.dat 1}]

# worst mismatch, the worst first and then last
set transistors {{0.1 0 0.4} {0.2 1 0.3} {0.3 2 0.2}}
set first {{0.1 0 0.4007} {0.2 1 0.3002} {0.3 2 0.1999}}
set last {{0.1 0 0.3999} {0.2 1 0.3002} {0.3 2 0.2007}}
lassign [value {worst_mismatch $first $transistors}] worst place
check "mismatch: worst first, 0.7 mV" [expr {[close_to $worst 0.0007 1e-9] && $place == 0}]
lassign [value {worst_mismatch $last $transistors}] worst place
check "mismatch: worst last, 0.7 mV" [expr {[close_to $worst 0.0007 1e-9] && $place == 2}]
check "mismatch: other levels fail" [fails {worst_mismatch {{0.1 0 0.4} {0.25 1 0.3} {0.3 2 0.2}} $transistors}]
check "mismatch: other counts fail" [fails {worst_mismatch [lrange $first 0 1] $transistors}]

# stage gain from pairs of levels
set pairs {{-0.03 0 -0.1199} {0.03 0 0.1199} {0.095 1 -0.1198} {0.155 1 0.1198}}
check "gain: 3.995" [close_to [value {stage_gain $pairs}] 3.995 1e-6]
check "gain: a pair across D fails" [fails {stage_gain {{-0.03 0 -0.12} {0.03 1 0.12}}}]
check "gain: odd count fails" [fails {stage_gain [lrange $pairs 0 2]}]

finish model_fit $base
