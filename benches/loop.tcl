#!/usr/bin/env tclsh
# Loop gain, crossover and phase margin from the loop bench's injections
#
# Reads from the run folder ($SIGNOFF_DIR, or the first argument) what ngspice
# wrdata writes with wr_singlescale and wr_vecnames set, a complex vector as
# two columns (real, imaginary) under one name:
#   loop_dv.dat, loop_di.dat  differential break: v(fbcp) v(fbcn) v(fbmp)
#                             v(fbmn) with 1 V injected, then i(vbp) i(vbn)
#                             with 1 A injected (half a side each way)
#   loop_cv.dat, loop_ci.dat  CMFB break: v(cms) v(cmg), then i(vbc)
#   loop_fv.dat, loop_fi.dat  differential break, DAC capacitors floating
#   loop_pv.dat, loop_pi.dat  CMFB break in p1, as loop_cv.dat and loop_ci.dat
# With Tv = -v(driver) / v(load) and Ti = -(1 + i) / i, where i flows from the
# load side into the driver side through the break source,
# T = (Tv Ti - 1) / (Tv + Ti + 2).
#
# The margin is the angle from -1 to T at the first downward crossing of
# unit magnitude, with the phase followed continuously from the lowest
# frequency and the angle taken between -180 and 180 degrees. A loop that
# starts at 0 degrees reads 180 plus its phase. A loop whose return ratio is
# negative at low frequency (the common-mode loop, around a positive inner
# loop) is stable only if its phase turns counter-clockwise from 180
# degrees, and one with a pair of right-half-plane poles at low frequency
# (the p1 common-mode loop at slow_cold) only if it passes 180 degrees
# counter-clockwise; both read the phase at the crossing less 180.

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

# rows of {frequency value ...}, each value as {re im}
proc read_complex {path names} {
    set rows [read_table $path frequency $names 1]
    if {[llength $rows] < 3} { fail "$path: too few frequencies" }
    return $rows
}

proc add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc mul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc div {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    if {$d == 0} { fail "division by zero" }
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}
proc neg {a} { list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}] }
proc magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc angle {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# T = (Tv Ti - 1) / (Tv + Ti + 2)
proc combine {tv ti} {
    div [sub [mul $tv $ti] {1 0}] [add [add $tv $ti] {2 0}]
}

# crossover in Hz, margin in degrees and low-frequency gain in dB; with a
# record path, also the loop's gain and phase (margin = phase + 180)
proc margin {frequencies loop {record ""}} {
    set phases {}
    set previous {}
    foreach value $loop {
        set phase [angle $value]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend phases $phase
        set previous $phase
    }
    set gains [lmap value $loop { expr {20 * log10([magnitude $value])} }]
    if {[lindex $gains 0] <= 0} { fail "the loop gain is below 1 at the lowest frequency" }
    if {$record ne ""} {
        set channel [open $record w]
        puts $channel "# frequency_hz gain_db phase_deg"
        set turns [expr {360 * round([lindex $phases 0] / 360.0)}]
        foreach f $frequencies g $gains p $phases { puts $channel [format "%.6g %.4f %.3f" $f $g [expr {$p - $turns}]] }
        close $channel
    }

    for {set k 1} {$k < [llength $loop]} {incr k} {
        set g0 [lindex $gains $k-1]
        set g1 [lindex $gains $k]
        if {$g0 >= 0 && $g1 < 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set f0 [expr {log10([lindex $frequencies $k-1])}]
            set f1 [expr {log10([lindex $frequencies $k])}]
            set crossing [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
            set p0 [lindex $phases $k-1]
            set phase [expr {$p0 + $share * ([lindex $phases $k] - $p0)}]
            set margin [expr {$phase - 180 - 360 * round(($phase - 180) / 360.0)}]
            return [list $crossing $margin [lindex $gains 0]]
        }
    }
    fail "the loop gain never falls through 1"
}

proc differential {folder voltages currents {record ""}} {
    set v [read_complex [file join $folder $voltages] {v(fbcp) v(fbcn) v(fbmp) v(fbmn)}]
    set i [read_complex [file join $folder $currents] {i(vbp) i(vbn)}]
    if {[llength $v] != [llength $i]} { fail "$voltages and $currents differ in length" }
    set frequencies {}
    set loop {}
    foreach vrow $v irow $i {
        lassign $vrow f cp cn mp mn
        lassign $irow g ip in
        if {abs($f - $g) > 1e-6 * $f} { fail "$voltages and $currents differ in frequency" }
        set tv [neg [div [sub $cp $cn] [sub $mp $mn]]]
        set flow [sub $ip $in]
        set ti [neg [div [add {1 0} $flow] $flow]]
        lappend frequencies $f
        lappend loop [combine $tv $ti]
    }
    margin $frequencies $loop $record
}

proc common {folder voltages currents} {
    set v [read_complex [file join $folder $voltages] {v(cms) v(cmg)}]
    set i [read_complex [file join $folder $currents] {i(vbc)}]
    if {[llength $v] != [llength $i]} { fail "$voltages and $currents differ in length" }
    set frequencies {}
    set loop {}
    foreach vrow $v irow $i {
        lassign $vrow f sense gate
        lassign $irow g flow
        if {abs($f - $g) > 1e-6 * $f} { fail "$voltages and $currents differ in frequency" }
        set tv [neg [div $sense $gate]]
        set ti [neg [div [add {1 0} $flow] $flow]]
        lappend frequencies $f
        lappend loop [combine $tv $ti]
    }
    margin $frequencies $loop
}

set folder [run_folder]

lassign [differential $folder loop_dv.dat loop_di.dat [file join $folder loop_gain.dat]] crossing phase_margin gain
lassign [common $folder loop_cv.dat loop_ci.dat] cm_crossing cm_margin cm_gain
lassign [common $folder loop_pv.dat loop_pi.dat] sample_crossing sample_margin sample_gain
lassign [differential $folder loop_fv.dat loop_fi.dat] float_crossing float_margin float_gain

puts [format "dc_loop_gain_db = %.3f" $gain]
puts [format "crossover_mhz = %.3f" [expr {$crossing / 1e6}]]
puts [format "phase_margin_deg = %.3f" $phase_margin]
puts [format "cm_crossover_mhz = %.3f" [expr {$cm_crossing / 1e6}]]
puts [format "cm_phase_margin_deg = %.3f" $cm_margin]
puts [format "floating_dac_phase_margin_deg = %.3f" $float_margin]
puts [format "cm_p1_crossover_mhz = %.3f" [expr {$sample_crossing / 1e6}]]
puts [format "cm_p1_phase_margin_deg = %.3f" $sample_margin]
