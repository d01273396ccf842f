#!/usr/bin/env tclsh
# Offset and slope of the replica follower against the inner one
#
# Reads follower_match.dat from the run folder ($SIGNOFF_DIR, or the first
# argument): ngspice wrdata of a dc sweep with wr_singlescale and
# wr_vecnames, the gate as v-sweep, then v(fbp) v(outp) v(fbn) v(outn).
# On each side, replica less inner (out - fb) is fitted by least squares as
# a + b (fb - 0.6 V) over the points whose inner output lies within 0.35 to
# 0.85 V. The offset is a, the slope error b, the replica's gain against the
# inner follower less one. In the stage the sides swing in opposite
# directions, so the differential residue carries the offset a_p - a_n and
# the slope error (b_p + b_n) / 2.

set low 0.35
set high 0.85
set middle 0.6

proc fail {message} {
    puts stderr "follower_match: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

# {a b} of y = a + b x, with at least ten points spread over the window
proc fit {points} {
    global low high middle
    if {[llength $points] < 10} { fail "only [llength $points] points inside $low to $high V" }
    set n 0.0
    foreach name {sx sy sxx sxy} { set $name 0.0 }
    set lowest Inf
    set highest -Inf
    foreach point $points {
        lassign $point fb out
        set x [expr {$fb - $middle}]
        set y [expr {$out - $fb}]
        set n [expr {$n + 1}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set lowest [expr {min($lowest, $fb)}]
        set highest [expr {max($highest, $fb)}]
    }
    if {$lowest > $low + 0.02 || $highest < $high - 0.02} {
        fail [format "the inner output covers only %.3f to %.3f V of the window" $lowest $highest]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    return [list $offset $slope]
}

set rows [read_table [file join [run_folder] follower_match.dat] v-sweep {v(fbp) v(outp) v(fbn) v(outn)}]
set positive {}
set negative {}
foreach row $rows {
    lassign $row gate fbp outp fbn outn
    if {$fbp >= $low && $fbp <= $high} { lappend positive [list $fbp $outp] }
    if {$fbn >= $low && $fbn <= $high} { lappend negative [list $fbn $outn] }
}
lassign [fit $positive] offset_p slope_p
lassign [fit $negative] offset_n slope_n

puts [format "offset_p_mv = %.4f" [expr {$offset_p * 1e3}]]
puts [format "offset_n_mv = %.4f" [expr {$offset_n * 1e3}]]
puts [format "offset_diff_mv = %.4f" [expr {($offset_p - $offset_n) * 1e3}]]
puts [format "slope_p_pct = %.5f" [expr {$slope_p * 100}]]
puts [format "slope_n_pct = %.5f" [expr {$slope_n * 100}]]
puts [format "slope_diff_pct = %.5f" [expr {($slope_p + $slope_n) / 2 * 100}]]
