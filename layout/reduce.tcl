#!/usr/bin/env tclsh
# Merges the parallel fingers of an extracted netlist into one device each
#
# Usage: tclsh layout/reduce.tcl EXTRACTED.spice REDUCED.spice
# Fingers of one transistor share every net in a capacitance-only
# extraction, so each group of MOS devices with the same nets (drain and
# source either way round), model, w, l and other parameters becomes one
# instance with m = the count. Junction areas and perimeters are averaged
# per terminal, so m times them gives the drawn totals. Everything else is
# copied as it is.

proc fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

# SPICE number with its scale suffix
proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} { return [expr {double($text)}] }
    foreach {suffix scale} $scales {
        set length [string length $suffix]
        if {[string range $text end-[expr {$length - 1}] end] eq $suffix} {
            set mantissa [string range $text 0 end-$length]
            if {[string is double -strict $mantissa]} { return [expr {$mantissa * $scale}] }
        }
    }
    error "'$text' is not a number"
}

proc is_mos {model} { regexp {^sg13_(lv|hv)_(n|p)mos$} $model }

# cards with continuation lines joined
proc cards {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $result]} { error "continuation line before any card" }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# one MOS card as {name drain gate source bulk model parameters}
proc parse_mos {card} {
    set words [regexp -all -inline {\S+} $card]
    if {[llength $words] < 6} { error "short device card '$card'" }
    lassign $words name drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "cannot read '$word' in '$card'"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

proc reduce {text} {
    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} { error "nested .subckt" }
            set inside 1
            lappend output $card
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} { error ".ends outside a .subckt" }
            foreach key $order { lappend output [merged [dict get $groups $key]] }
            set groups [dict create]
            set order {}
            set inside 0
            lappend output $card
            continue
        }
        if {!$inside || ![string match x* $first] || [llength $words] < 6 || ![is_mos [lindex $words 5]]} {
            lappend output $card
            continue
        }

        lassign [parse_mos $card] name drain gate source bulk model parameters
        set multiplier 1
        if {[dict exists $parameters m]} { set multiplier [number [dict get $parameters m]] }
        set geometry {}
        foreach key {ad as pd ps} {
            set value 0
            if {[dict exists $parameters $key]} { set value [number [dict get $parameters $key]] }
            dict set geometry $key $value
            dict unset parameters $key
        }
        dict unset parameters m
        set rest [lsort -stride 2 -index 0 [dict get $parameters]]

        # drain and source in a fixed order, with their junctions
        if {[string compare $drain $source] <= 0} {
            set nodes [list $drain $source]
            set junctions [list [dict get $geometry ad] [dict get $geometry pd] [dict get $geometry as] [dict get $geometry ps]]
        } else {
            set nodes [list $source $drain]
            set junctions [list [dict get $geometry as] [dict get $geometry ps] [dict get $geometry ad] [dict get $geometry pd]]
        }
        set key [list {*}$nodes $gate $bulk $model $rest]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name {*}$nodes $gate $bulk $model $rest 0 {0 0 0 0}]
            lappend order $key
        }
        lassign [dict get $groups $key] first_name one two g b m r count sums
        set new {}
        foreach sum $sums junction $junctions { lappend new [expr {$sum + $multiplier * $junction}] }
        dict set groups $key [list $first_name $one $two $g $b $m $r [expr {$count + $multiplier}] $new]
    }
    if {$inside} { error "no .ends for the last .subckt" }
    return [join $output \n]
}

proc merged {group} {
    lassign $group name one two gate bulk model rest count sums
    set words [list $name $one $gate $two $bulk $model]
    foreach {key value} $rest { lappend words "$key=$value" }
    foreach key {ad pd as ps} sum $sums { lappend words [format "%s=%.9g" $key [expr {$sum / $count}]] }
    if {$count != round($count)} { error "$name: fractional device count $count" }
    lappend words [format "m=%d" [expr {round($count)}]]
    return [join $words " "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { fail "usage: tclsh layout/reduce.tcl EXTRACTED.spice REDUCED.spice" }
    lassign $argv source target
    if {[catch {open $source} channel]} { fail "cannot read $source" }
    set text [read $channel]
    close $channel
    if {[catch {reduce $text} result]} { fail "$source: $result" }
    set channel [open $target w]
    puts $channel "* generated by layout/reduce.tcl from $source: parallel fingers merged"
    puts -nonewline $channel $result
    close $channel
}
