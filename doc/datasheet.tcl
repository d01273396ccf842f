#!/usr/bin/env tclsh
# Table of every row of the specification and the project, from one signoff run
#
# Usage: tclsh doc/datasheet.tcl VALUES.csv COMMIT > doc/datasheet_rows.rst
# VALUES.csv is spec/values.csv of a whole `signoff run signoff/sicard.toml`
# at COMMIT. Rows come from signoff/sicard.limits.toml (locked) and
# signoff/sicard.toml, in that order.

set corners {typical slow_cold slow_hot fast_hot}

# benches whose deck holds the drawn core; logic and flow rows are no netlist
set extracted_benches {stage loop noise hold sequence}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# [[spec]] tables of a TOML file, as dicts of their plain keys
proc spec_rows {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} { lappend rows $current }
            set current {}
            set inside [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inside] || !$inside || $line eq "" || [string match #* $line]} continue
        if {[regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S)} $line -> key first] && $first in [list "\[" "\{"]} {
            dict set current $key list
        } else {
            error "$path: cannot read '$line'"
        }
    }
    if {[dict size $current]} { lappend rows $current }
    return $rows
}

# values.csv: {row {corner {values}}} plus the statistic of each row
proc read_values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: unexpected header '[lindex $lines 0]'" }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([\w]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "$path: cannot read '$line'"
        }
        set where [string trim $where \"]
        set corner [lindex [split $where " ,"] 0]
        if {![string is double -strict $value]} { error "$path: '$value' is not a number in '$line'" }
        dict lappend result $row $corner $value
    }
    return $result
}

proc shown {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} { return 0 }
    if {$magnitude >= 100} { return [format %.0f $value] }
    if {$magnitude >= 10} { return [format %.1f $value] }
    if {$magnitude >= 1} { return [format %.2f $value] }
    return [format %.3g $value]
}

proc cell {pairs corner} {
    set found {}
    foreach {where value} $pairs { if {$where eq $corner} { lappend found $value } }
    if {![llength $found]} { return "" }
    if {[llength $found] == 1} { return [shown [lindex $found 0]] }
    return "[shown [tcl::mathfunc::min {*}$found]] to [shown [tcl::mathfunc::max {*}$found]]"
}

proc limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "min [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "max [dict get $row max]" }
    set text [join $parts ", "]
    if {[dict exists $row unit]} { append text " [dict get $row unit]" }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} { append text " (stretch)" }
    return $text
}

# met when every value found is within the row's limits
proc status {row pairs} {
    if {![llength $pairs]} { return "not run" }
    set met 1
    foreach {where value} $pairs {
        if {[dict exists $row min] && $value < [dict get $row min]} { set met 0 }
        if {[dict exists $row max] && $value > [dict get $row max]} { set met 0 }
    }
    return [expr {$met ? "met" : "missed"}]
}

proc netlist {figure} {
    global extracted_benches
    set bench [lindex [split $figure .] 0]
    if {$bench eq "model"} { return model }
    if {$bench eq "logic"} { return RTL }
    if {$bench eq "flow"} { return routed }
    if {$bench in $extracted_benches} { return extracted }
    return schematic
}

# rst grid table
proc grid {header rows} {
    set widths [lmap title $header { string length $title }]
    foreach row $rows {
        set widths [lmap width $widths text $row { expr {max($width, [string length $text])} }]
    }
    set rule +[join [lmap width $widths { string repeat - [expr {$width + 2}] }] +]+
    set lines [list $rule]
    set format_row {apply {{widths row} {
        return |[join [lmap width $widths text $row { format " %-*s " $width $text }] |]|
    }}}
    lappend lines [{*}$format_row $widths $header] [string map {- =} $rule]
    foreach row $rows { lappend lines [{*}$format_row $widths $row] $rule }
    return [join $lines \n]
}

proc main {values_path commit} {
    global corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    set values [read_values $values_path]
    set rows {}
    foreach file {sicard.limits.toml sicard.toml} {
        foreach row [spec_rows [file join $root signoff $file]] {
            foreach key {name figure about} {
                if {![dict exists $row $key]} { error "$file: a row without $key" }
            }
            set pairs [expr {[dict exists $values [dict get $row name]] ? [dict get $values [dict get $row name]] : {}}]
            set line [list [dict get $row about] [limit $row] [netlist [dict get $row figure]]]
            foreach corner $corners { lappend line [cell $pairs $corner] }
            lappend line [status $row $pairs]
            lappend rows $line
        }
    }
    puts ".. Generated by doc/datasheet.tcl from spec/values.csv of the signoff run at $commit; do not edit.\n"
    puts [grid [list Row Limit Netlist {*}$corners Status] $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { fail "usage: tclsh doc/datasheet.tcl VALUES.csv COMMIT" }
    if {[catch {main {*}$argv} message]} { fail $message }
}
