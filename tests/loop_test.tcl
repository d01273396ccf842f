#!/usr/bin/env tclsh
# Tests of benches/loop.tcl on loops with known answers
#
# Each case writes the injection responses of a known return ratio T split
# evenly between the two injections, Tv = Ti = 2T + 1, which the formula
# combines back into T. A measurement that used Tv alone would see 2T + 1.

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches loop.tcl]

proc cmul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc cdiv {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}

# gain * product of (1 + j f / zero) / product of (1 + j f / pole); a
# negative pole is in the right half plane, 1 / (1 - j f / |pole|); sign -1
# negates, mirror 1 conjugates
proc loop_at {f gain poles sign mirror {zeros {}}} {
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [cdiv $value [list 1.0 [expr {$f / $pole}]]]
    }
    foreach zero $zeros {
        set value [cmul $value [list 1.0 [expr {$f / $zero}]]]
    }
    lassign $value re im
    if {$mirror} { set im [expr {-$im}] }
    return [list [expr {$sign * $re}] [expr {$sign * $im}]]
}

proc frequencies {} {
    set list {}
    for {set k 0} {$k <= 260} {incr k} { lappend list [expr {1e3 * 10 ** ($k / 40.0)}] }
    return $list
}

proc write_file {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows { puts $channel [join $row "  "] }
    close $channel
}

# one break's files; kind is differential or common
proc write_break {folder kind voltages currents gain poles {sign 1} {mirror 0} {zeros {}}} {
    set vrows {}
    set irows {}
    foreach f [frequencies] {
        lassign [loop_at $f $gain $poles $sign $mirror $zeros] tre tim
        set x [list [expr {2 * $tre + 1}] [expr {2 * $tim}]]
        set flow [cdiv {-1.0 0.0} [list [expr {1 + [lindex $x 0]}] [lindex $x 1]]]
        if {$kind eq "differential"} {
            lappend vrows [list $f [expr {-[lindex $x 0] / 2}] [expr {-[lindex $x 1] / 2}] \
                [expr {[lindex $x 0] / 2}] [expr {[lindex $x 1] / 2}] 0.5 0.0 -0.5 0.0]
            lappend irows [list $f [expr {[lindex $flow 0] / 2}] [expr {[lindex $flow 1] / 2}] \
                [expr {-[lindex $flow 0] / 2}] [expr {-[lindex $flow 1] / 2}]]
        } else {
            lappend vrows [list $f [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}] 1.0 0.0]
            lappend irows [list $f {*}$flow]
        }
    }
    if {$kind eq "differential"} {
        write_file $folder/$voltages "frequency v(fbcp) v(fbcp) v(fbcn) v(fbcn) v(fbmp) v(fbmp) v(fbmn) v(fbmn)" $vrows
        write_file $folder/$currents "frequency i(vbp) i(vbp) i(vbn) i(vbn)" $irows
    } else {
        write_file $folder/$voltages "frequency v(cms) v(cms) v(cmg) v(cmg)" $vrows
        write_file $folder/$currents "frequency i(vbc) i(vbc)" $irows
    }
}

proc run {folder} {
    global script
    lrange [run_post $script $folder] 0 1
}

set base [scratch_folder loop]
file mkdir $base/known $base/unstable $base/clockwise

# Known answers (worked out separately by bisection on |T| = 1):
#   1000 / ((1 + jf/100k) (1 + jf/300M)): crossing 95.306 MHz, margin
#     72.436 degrees, 60.0 dB at 1 kHz
#   2000 / ((1 + jf/100k) (1 + jf/20M) (1 + jf/30M)): 45.023 MHz, -32.244
#   -conj(94 / ((1 + jf/100k) (1 + jf/300M))): 9.395 MHz, the phase turns
#     counter-clockwise from 180 to 271.184 degrees, margin 91.184
#   3000 / ((1 + jf/10k) (1 + jf/30M) (1 + jf/200M)): 23.468 MHz, margin
#     45.297 degrees
write_break $base/known differential loop_dv.dat loop_di.dat 1000 {1e5 3e8}
write_break $base/known common loop_cv.dat loop_ci.dat 94 {1e5 3e8} -1 1
write_break $base/known differential loop_fv.dat loop_fi.dat 2000 {1e5 2e7 3e7}
write_break $base/known common loop_pv.dat loop_pi.dat 3000 {1e4 3e7 2e8}
lassign [run $base/known] status figures
check "known: runs" [expr {$status == 0}]
check "known: crossover 95.306 MHz" [near $figures crossover_mhz 95.306 0.4]
check "known: margin 72.436 degrees" [near $figures phase_margin_deg 72.436 0.3]
check "known: 60 dB at 1 kHz" [near $figures dc_loop_gain_db 60.0 0.01]
check "known: common-mode crossover 9.395 MHz" [near $figures cm_crossover_mhz 9.395 0.05]
check "known: common-mode margin 91.184 degrees" [near $figures cm_phase_margin_deg 91.184 0.3]
check "known: an unstable loop reads -32.244 degrees" [near $figures floating_dac_phase_margin_deg -32.244 0.5]
check "known: p1 common-mode crossover 23.468 MHz" [near $figures cm_p1_crossover_mhz 23.468 0.1]
check "known: p1 common-mode margin 45.297 degrees" [near $figures cm_p1_phase_margin_deg 45.297 0.3]

# the differential loop's record: gain and phase (margin = phase + 180)
proc record_rows {path} {
    if {[catch {open $path} channel]} { return {} }
    set rows [lmap line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set line
    }]
    close $channel
    return $rows
}
set rows [record_rows $base/known/loop_gain.dat]
check "known record: written" [expr {[llength $rows] > 100}]
lassign [lindex $rows 0] f g p
check "known record: 60 dB and -0.57 degrees at 1 kHz" [expr {abs($g - 60.0) < 0.01 && abs($p + 0.573) < 0.05}]
set near_crossing 0
foreach row $rows {
    lassign $row f g p
    if {abs($g) < 0.2 && abs($p + 180 - 72.436) < 1} { set near_crossing 1 }
}
check "known record: phase + 180 is the margin at the crossing" $near_crossing

# the same loops the other way round: the unstable one at the main break
write_break $base/unstable differential loop_dv.dat loop_di.dat 2000 {1e5 2e7 3e7}
write_break $base/unstable common loop_cv.dat loop_ci.dat 94 {1e5 3e8} -1 1
write_break $base/unstable differential loop_fv.dat loop_fi.dat 1000 {1e5 3e8}
write_break $base/unstable common loop_pv.dat loop_pi.dat 2000 {1e5 2e7 3e7}
lassign [run $base/unstable] status figures
check "reversed: margin -32.244 degrees" [near $figures phase_margin_deg -32.244 0.5]
check "reversed: crossover 45.023 MHz" [near $figures crossover_mhz 45.023 0.3]
check "reversed: floating margin 72.436 degrees" [near $figures floating_dac_phase_margin_deg 72.436 0.3]
check "reversed: p1 common-mode margin -32.244 degrees" [near $figures cm_p1_phase_margin_deg -32.244 0.5]

# a negative return ratio whose phase turns clockwise does not encircle -1
write_break $base/clockwise differential loop_dv.dat loop_di.dat 1000 {1e5 3e8}
write_break $base/clockwise common loop_cv.dat loop_ci.dat 94 {1e5 3e8} -1 0
write_break $base/clockwise differential loop_fv.dat loop_fi.dat 1000 {1e5 3e8}
write_break $base/clockwise common loop_pv.dat loop_pi.dat 3000 {1e4 3e7 2e8}
lassign [run $base/clockwise] status figures
check "clockwise: common-mode margin -91.184 degrees" [near $figures cm_phase_margin_deg -91.184 0.3]

# Two right-half-plane poles at 10 kHz turn the p1 loop counter-clockwise
# through 180 degrees, and a zero at 1 MHz carries it on to 222.827 degrees
# at 1.2646 MHz (bisection on |T| = 1), so the margin is 42.827 degrees.
file mkdir $base/right_half
file copy {*}[glob $base/known/loop_*.dat] $base/right_half
write_break $base/right_half common loop_pv.dat loop_pi.dat 1e4 {-1e4 -1e4 1e7 1e8} 1 0 {1e6}
lassign [run $base/right_half] status figures
check "right-half-plane poles: p1 common-mode crossover 1.2646 MHz" [near $figures cm_p1_crossover_mhz 1.2646 0.01]
check "right-half-plane poles: p1 common-mode margin 42.827 degrees" [near $figures cm_p1_phase_margin_deg 42.827 0.5]

# missing and garbled input
file mkdir $base/missing
file copy $base/known/loop_dv.dat $base/known/loop_di.dat $base/known/loop_cv.dat $base/missing
lassign [run $base/missing] status figures
check "missing file: fails" [expr {$status != 0 && [dict size $figures] == 0}]
file mkdir $base/missing_p1
file copy {*}[glob $base/known/loop_*.dat] $base/missing_p1
file delete $base/missing_p1/loop_pi.dat
lassign [run $base/missing_p1] status figures
check "missing p1 current file: fails" [expr {$status != 0 && [dict size $figures] == 0}]
# a copy of the known case with one bad line appended to one file
proc garbled {folder file line} {
    global base
    file copy $base/known $base/$folder
    set channel [open $base/$folder/$file a]
    puts $channel $line
    close $channel
    run $base/$folder
}
lassign [garbled garbled loop_ci.dat "3.1e9 0.1 zero"] status figures
check "garbled number: fails" [expr {$status != 0 && [dict size $figures] == 0}]
lassign [garbled garbled_p1 loop_pv.dat "3.1e9 0.1"] status figures
check "short p1 row: fails" [expr {$status != 0 && [dict size $figures] == 0}]
file copy $base/known $base/shifted
set channel [open $base/shifted/loop_di.dat]
set lines [split [string trim [read $channel]] \n]
close $channel
set channel [open $base/shifted/loop_di.dat w]
puts $channel [lindex $lines 0]
foreach line [lrange $lines 1 end] { puts $channel [lreplace $line 0 0 [expr {[lindex $line 0] * 1.1}]] }
close $channel
lassign [run $base/shifted] status figures
check "mismatched frequencies: fails" [expr {$status != 0 && [dict size $figures] == 0}]

finish loop $base
