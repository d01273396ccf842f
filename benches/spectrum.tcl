# SNDR and ENOB of a coherent record by FFT
#
# A coherent record holds M whole periods of the input in N samples, with N a
# power of two and M odd, so the sine falls on bin M alone and needs no
# window. Every error ends in a Tcl error.

# odd number of periods in a record of points samples nearest to frequency
proc coherent_cycles {points frequency rate} {
    if {$points < 16 || ($points & ($points - 1)) != 0} {
        error "a record of $points points is not a power of two of at least 16"
    }
    set cycles [expr {int(round($frequency / $rate * $points))}]
    if {$cycles % 2 == 0} {
        set above [expr {$cycles + 1}]
        set below [expr {$cycles - 1}]
        set cycles [expr {abs($above * $rate / $points - $frequency) <= abs($below * $rate / $points - $frequency) ? $above : $below}]
    }
    if {$cycles < 1 || $cycles >= $points / 2} {
        error "$frequency Hz has no bin in a record of $points points at $rate samples/s"
    }
    return $cycles
}

# |X(k)|^2 for k = 0 .. N/2, by an iterative radix-2 FFT of real samples
proc power_spectrum {samples} {
    set n [llength $samples]
    if {$n < 16 || ($n & ($n - 1)) != 0} { error "a record of $n points is not a power of two of at least 16" }
    foreach value $samples {
        if {![string is double -strict $value]} { error "'$value' in the record is no number" }
    }

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    for {set k 0} {$k < $n} {incr k} {
        set reversed 0
        set value $k
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset re $reversed [expr {double([lindex $samples $k])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($angle * $j)}]
            set wi [expr {sin($angle * $j)}]
            for {set start $j} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }

    set power {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $power
}

# SNDR in dB of a record whose sine lies on bin cycles: the signal bin
# against every other bin but dc, both sides of the spectrum counted
proc sndr_db {samples cycles} {
    set n [llength $samples]
    set power [power_spectrum $samples]
    if {$cycles < 1 || $cycles >= $n / 2} { error "signal bin $cycles lies outside 1 .. [expr {$n / 2 - 1}]" }
    set signal [expr {2.0 * [lindex $power $cycles]}]
    set rest 0.0
    set largest 1
    for {set k 1} {$k <= $n / 2} {incr k} {
        set weight [expr {$k == $n / 2 ? 1.0 : 2.0}]
        if {[lindex $power $k] > [lindex $power $largest]} { set largest $k }
        if {$k != $cycles} { set rest [expr {$rest + $weight * [lindex $power $k]}] }
    }
    if {$largest != $cycles} { error "the largest bin is $largest, not the signal bin $cycles" }
    if {$rest <= 0} { error "the record holds nothing but its sine" }
    return [expr {10.0 * log10($signal / $rest)}]
}

proc enob_bits {sndr} {
    expr {($sndr - 1.76) / 6.02}
}
