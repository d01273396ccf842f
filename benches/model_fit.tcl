# Model parameters from the block simulations of the model bench
#
# Each proc reads what one deck wrote in its folder and returns a dict in
# volts, seconds and plain ratios. Every error, a missing or garbled file or
# a measure that found nothing, ends in a Tcl error.

proc fail {message} {
    error $message
}

source [file join [file dirname [info script]] records.tcl]

proc require_number {path value} {
    if {![string is double -strict $value]} { error "$path: '$value' is no number" }
    return $value
}

# The lines of a data file, each split into exactly width fields:
# {line_number words} a line. Blank lines are skipped, and lines whose first
# word starts with # only where comments is 1; any other line is an error.
proc read_fields {path width {comments 0}} {
    if {[catch {open $path} channel]} { error "cannot read $path" }
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} continue
        if {$comments && [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] != $width} { error "$path:$number: cannot parse '$line'" }
        lappend rows [list $number $words]
    }
    return $rows
}

# "key value" lines, every key of keys present
proc read_settings {path keys} {
    set settings [dict create]
    foreach row [read_fields $path 2 1] {
        set words [lindex $row 1]
        dict set settings [lindex $words 0] [require_number $path [lindex $words 1]]
    }
    foreach key $keys {
        if {![dict exists $settings $key]} { error "$path: no $key" }
    }
    return $settings
}

# least squares y = a + b x: {a b}
proc line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "a line needs two points or more" }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "a line through points of one abscissa" }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list [expr {($sy - $slope * $sx) / $n}] $slope]
}


# MDAC capacitors: capacitors.dat, "plate positive negative" for cf and b1..b6.
# The weight of half unit i is C_i / C_F, the mean of both sides.
proc read_capacitors {folder} {
    set path [file join $folder capacitors.dat]
    set values [dict create]
    foreach row [read_fields $path 3] {
        set words [lindex $row 1]
        lassign $words plate positive negative
        if {[dict exists $values $plate]} { error "$path: $plate twice" }
        foreach value [list $positive $negative] {
            if {[require_number $path $value] <= 0} { error "$path: $plate has no capacitance" }
        }
        dict set values $plate [list $positive $negative]
    }
    set plates {cf b1 b2 b3 b4 b5 b6}
    foreach plate $plates {
        if {![dict exists $values $plate]} { error "$path: no $plate" }
    }
    if {[dict size $values] != 7} { error "$path: plates other than cf and b1 to b6" }
    lassign [dict get $values cf] feedback_p feedback_n
    set weights {}
    foreach plate [lrange $plates 1 end] {
        lassign [dict get $values $plate] positive negative
        lappend weights [expr {($positive / $feedback_p + $negative / $feedback_n) / 2}]
    }
    set gain [expr {1 + [tcl::mathop::+ {*}$weights]}]
    return [dict create dac_weight $weights gain $gain feedback_p $feedback_p feedback_n $feedback_n]
}

# decoder timeout: timeout.cfg with the crossing times of p2, the timeout
# line (late), the decoder's ready and a DAC line
proc read_timeout {folder} {
    set path [file join $folder timeout.cfg]
    set settings [read_settings $path {p2 late ready line}]
    dict with settings {}
    if {$p2 <= 0 || $late <= $p2} { error "$path: the timeout line never followed p2" }
    if {$ready < $late || $line < $ready} { error "$path: ready and the lines came before the timeout" }
    return [dict create timeout [expr {$late - $p2}] ready [expr {$ready - $p2}] line [expr {$line - $p2}]]
}

# One comparator's search: comparator.dat has "input final_p final_n
# final_ready tready" a step, comparator.cfg its threshold, span, supply and
# p2 time. The search is replayed from its decisions, and each step must be
# the middle of the interval that the earlier steps left. Returns the trip
# point and the decided steps as {overdrive time}.
proc read_comparator {folder} {
    set cfg [read_settings [file join $folder comparator.cfg] {threshold span supply p2}]
    dict with cfg {}
    set path [file join $folder comparator.dat]
    set low [expr {$threshold - $span}]
    set high [expr {$threshold + $span}]
    set steps {}
    foreach row [read_fields $path 5] {
        set words [lindex $row 1]
        foreach word $words { require_number $path $word }
        lassign $words input final_p final_n final_ready ready_time
        if {abs($input - ($low + $high) / 2) > 1e-6} { error "$path: step at $input is not the middle of $low to $high" }
        if {$final_p > $final_n} { set high $input } else { set low $input }
        set decided [expr {abs($final_p - $final_n) > $supply / 2 && $final_ready > $supply / 2}]
        if {$decided != ($ready_time > 0)} { error "$path: ready and the outputs disagree at $input V" }
        lappend steps [list $input $decided [expr {$ready_time - $p2}]]
    }
    if {[llength $steps] < 6} { error "$path: only [llength $steps] search steps" }
    set trip [expr {($low + $high) / 2}]
    set resolution [expr {$high - $low}]
    if {$trip - $resolution < $threshold - $span || $trip + $resolution > $threshold + $span} {
        error "$path: the trip point lies at the edge of the search, $trip V"
    }
    set points {}
    foreach step $steps {
        lassign $step input decided delay
        if {$decided} { lappend points [list [expr {$input - $trip}] $delay] }
    }
    return [dict create trip $trip resolution $resolution points $points]
}

# decision time t = decision_time + regeneration ln(1 mV / |overdrive|),
# fitted over points at 1 mV or more
proc fit_decision {points} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point overdrive delay
        if {abs($overdrive) < 1e-3} continue
        lappend xs [expr {log(1e-3 / abs($overdrive))}]
        lappend ys $delay
    }
    if {[llength $xs] < 4} { error "only [llength $xs] decisions at 1 mV of overdrive or more" }
    lassign [line_fit $xs $ys] at_1mv regeneration
    if {$regeneration <= 0} { error "the decision time does not grow as the overdrive falls" }
    if {$at_1mv <= 0} { error "a decision time of $at_1mv s at 1 mV" }
    return [dict create decision_time $at_1mv regeneration $regeneration]
}

# Amplify state, ac: amplify_ac.dat with v(fbcp) v(fbcn) v(fbmp) v(fbmn)
# v(outp) v(outn) v(sump) v(sumn) under a differential injection between
# fbm (MDAC side) and fbc (follower side).
#   loop gain  -fbc / fbm at the lowest frequency, at most 2 kHz
#   ratio      |sum / fbm| from 100 kHz to 1 MHz, Cf over the summing node
#   replica    out / fbc = 1 / (1 + j w tau), tau from 5 to 30 MHz
proc read_amplify_ac {folder} {
    set path [file join $folder amplify_ac.dat]
    set rows [read_table $path frequency {v(fbcp) v(fbcn) v(fbmp) v(fbmn) v(outp) v(outn) v(sump) v(sumn)} 1]
    set pi [expr {acos(-1)}]
    set ratios {}
    set lags {}
    set loop_gain ""
    foreach row $rows {
        lassign $row frequency fbcp fbcn fbmp fbmn outp outn sump sumn
        set fbc [list [expr {[lindex $fbcp 0] - [lindex $fbcn 0]}] [expr {[lindex $fbcp 1] - [lindex $fbcn 1]}]]
        set fbm [list [expr {[lindex $fbmp 0] - [lindex $fbmn 0]}] [expr {[lindex $fbmp 1] - [lindex $fbmn 1]}]]
        set out [list [expr {[lindex $outp 0] - [lindex $outn 0]}] [expr {[lindex $outp 1] - [lindex $outn 1]}]]
        set sum [list [expr {[lindex $sump 0] - [lindex $sumn 0]}] [expr {[lindex $sump 1] - [lindex $sumn 1]}]]
        if {$loop_gain eq ""} {
            if {$frequency > 2e3} { error "$path: no frequency at or below 2 kHz" }
            lassign [complex_ratio $fbc $fbm] re im
            if {-$re <= 0} { error "$path: the loop feeds back positively at $frequency Hz" }
            set loop_gain [expr {hypot($re, $im)}]
        }
        if {$frequency >= 1e5 && $frequency <= 1e6} {
            lassign [complex_ratio $sum $fbm] re im
            lappend ratios [expr {hypot($re, $im)}]
        }
        if {$frequency >= 5e6 && $frequency <= 3e7} {
            lassign [complex_ratio $out $fbc] re im
            if {$re <= 0} { error "$path: the replica turns over at $frequency Hz" }
            lappend lags [expr {-$im / $re / (2 * $pi * $frequency)}]
        }
    }
    if {$loop_gain eq ""} { error "$path: no frequency" }
    if {[llength $ratios] < 2} { error "$path: too few frequencies from 100 kHz to 1 MHz" }
    if {[llength $lags] < 2} { error "$path: too few frequencies from 5 to 30 MHz" }
    set replica_tau [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
    if {$replica_tau <= 0} { error "$path: the replica leads the inner follower" }
    return [dict create loop_gain $loop_gain \
        ratio [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}] replica_tau $replica_tau]
}

proc complex_ratio {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    if {$d == 0} { error "division by zero" }
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}

# Amplify state, dc: amplify_dc.dat with v(fbcp) v(fbcn) v(outp) v(outn)
# v(drivep) v(driven) over the sweep. The ideal inner output is -3 times the
# differential drive. Its error less the straight line fitted within
# +-0.25 V (the finite loop gain, which the model takes from the ac loop
# gain) is the compression table, offset included. Replica less inner is
# fitted as offset + slope * inner within +-0.5 V.
proc read_amplify_dc {folder} {
    set path [file join $folder amplify_dc.dat]
    set rows [read_table $path v-sweep {v(fbcp) v(fbcn) v(outp) v(outn) v(drivep) v(driven)}]
    set table {}
    foreach row $rows {
        lassign $row sweep fbcp fbcn outp outn drivep driven
        set ideal [expr {-3 * ($drivep - $driven)}]
        set inner [expr {$fbcp - $fbcn}]
        lappend table [list $ideal [expr {$inner - $ideal}] [expr {$outp - $outn - $inner}] $inner]
    }
    set table [lsort -real -index 0 $table]
    if {[llength $table] < 50} { error "$path: only [llength $table] points" }
    if {[lindex $table 0 0] > -0.55 || [lindex $table end 0] < 0.55} {
        error "$path: the sweep covers only [lindex $table 0 0] to [lindex $table end 0] V"
    }
    set xs {}
    set ys {}
    set inners {}
    set differences {}
    set previous ""
    foreach point $table {
        lassign $point ideal error difference inner
        if {$previous ne "" && $ideal - $previous < 1e-6} { error "$path: the sweep repeats $ideal V" }
        set previous $ideal
        if {abs($ideal) <= 0.25} {
            lappend xs $ideal
            lappend ys $error
        }
        if {abs($inner) <= 0.5} {
            lappend inners $inner
            lappend differences $difference
        }
    }
    if {[llength $xs] < 10} { error "$path: too few points within 0.25 V" }
    lassign [line_fit $xs $ys] offset slope
    lassign [line_fit $inners $differences] replica_offset replica_slope
    set compression {}
    foreach point $table {
        lassign $point ideal error
        lappend compression [list $ideal [expr {$error - $slope * $ideal}]]
    }
    return [dict create compression $compression dc_slope $slope dc_offset $offset \
        replica_offset $replica_offset replica_slope $replica_slope]
}

# One clocked cycle: cycle.dat with v(fbp) v(fbn) v(outp) v(outn), cycle.cfg
# with the time the DAC lines move and the time the residue is judged. The
# inner follower's step from the lines to the judged value gives:
#   slew  the steepest slope over 200 ps
#   tau   the slope of the settling time, after which the error stays below
#         a level, against ln(1 / level), for twelve levels from 1/50 to
#         1/5000 of the step. A ringing step is followed by its envelope.
proc read_cycle {folder} {
    set cfg [read_settings [file join $folder cycle.cfg] {lines judged}]
    dict with cfg {}
    set path [file join $folder cycle.dat]
    set rows [read_table $path time {v(fbp) v(fbn) v(outp) v(outn)}]
    if {[llength $rows] < 50} { error "$path: only [llength $rows] points" }
    set times {}
    set inners {}
    foreach row $rows {
        lassign $row time fbp fbn
        if {[llength $times] && $time <= [lindex $times end]} { error "$path: time does not rise at $time" }
        lappend times $time
        lappend inners [expr {$fbp - $fbn}]
    }
    set start [value_at $times $inners $lines]
    set final [value_at $times $inners $judged]
    set step [expr {$final - $start}]
    if {abs($step) < 0.3} { error "$path: the residue moves only $step V" }

    set slew 0.0
    for {set time $lines} {$time + 200e-12 <= $judged} {set time [expr {$time + 50e-12}]} {
        set slope [expr {([value_at $times $inners [expr {$time + 200e-12}]] - [value_at $times $inners $time]) / 200e-12}]
        if {$slope * $step > $slew * abs($step)} { set slew [expr {abs($slope)}] }
    }

    set errors {}
    set window {}
    foreach time $times inner $inners {
        if {$time < $lines || $time > $judged} continue
        lappend window $time
        lappend errors [expr {abs($final - $inner)}]
    }
    set xs {}
    set ys {}
    for {set k 0} {$k < 12} {incr k} {
        set level [expr {abs($step) / 50 * 0.01 ** ($k / 11.0)}]
        set last [expr {[llength $errors] - 1}]
        while {$last >= 0 && [lindex $errors $last] <= $level} { incr last -1 }
        if {$last < 0 || $last == [llength $errors] - 1} continue
        set e0 [lindex $errors $last]
        set e1 [lindex $errors $last+1]
        set t0 [lindex $window $last]
        set t1 [lindex $window $last+1]
        lappend xs [expr {log(1 / $level)}]
        lappend ys [expr {$t0 + ($t1 - $t0) * ($e0 - $level) / ($e0 - $e1)}]
    }
    if {[llength $xs] < 6} { error "$path: the step settles to only [llength $xs] of the levels" }
    lassign [line_fit $xs $ys] intercept tau
    if {$tau <= 0} { error "$path: the residue does not settle" }
    return [dict create slew $slew tau $tau step $step]
}

# Conversions written by the model's bench: "vin d residue code" a line,
# count lines exactly
proc read_conversions {path count} {
    set rows {}
    foreach row [read_fields $path 4] {
        lassign $row number words
        lassign $words vin d residue code
        require_number $path $vin
        require_number $path $residue
        if {![string is integer -strict $d] || $d < -3 || $d > 3} { error "$path:$number: D '$d'" }
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} { error "$path:$number: code '$code'" }
        lappend rows [list $vin $d $residue $code]
    }
    if {[llength $rows] != $count} { error "$path: [llength $rows] conversions, not $count" }
    return $rows
}

# The transistor levels: "vin_v d residue_v" a line, # for comments, count
# lines exactly
proc read_levels {path count} {
    set rows {}
    foreach row [read_fields $path 3 1] {
        lassign $row number words
        lassign $words vin d residue
        require_number $path $vin
        require_number $path $residue
        if {![string is integer -strict $d] || $d < -3 || $d > 3} { error "$path:$number: D '$d'" }
        lappend rows [list $vin $d $residue]
    }
    if {[llength $rows] != $count} { error "$path: [llength $rows] levels, not $count" }
    return $rows
}

# worst |model - transistors| over levels in the same order: {volts index}
proc worst_mismatch {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model levels against [llength $transistors]"
    }
    set worst -1.0
    set place -1
    set index -1
    foreach ours $model theirs $transistors {
        incr index
        if {abs([lindex $ours 0] - [lindex $theirs 0]) > 1e-6} {
            error "level $index: the model ran [lindex $ours 0] V, the transistors [lindex $theirs 0] V"
        }
        set difference [expr {abs([lindex $ours 2] - [lindex $theirs 2])}]
        if {$difference > $worst} {
            set worst $difference
            set place $index
        }
    }
    return [list $worst $place]
}

# stage gain from pairs of levels {low high} that share their D: the mean
# slope of the residue
proc stage_gain {rows} {
    if {[llength $rows] < 2 || [llength $rows] % 2} { error "the gain needs pairs of levels" }
    set slopes {}
    foreach {low high} $rows {
        if {[lindex $low 1] != [lindex $high 1]} {
            error "levels [lindex $low 0] and [lindex $high 0] V have different D"
        }
        set span [expr {[lindex $high 0] - [lindex $low 0]}]
        if {$span == 0} { error "a pair of equal levels, [lindex $low 0] V" }
        lappend slopes [expr {([lindex $high 2] - [lindex $low 2]) / $span}]
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}
