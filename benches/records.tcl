# Reading ngspice wrdata records in the benches' posts
#
# A record is what wrdata writes with wr_singlescale and wr_vecnames set: a
# header of names, then one line of numbers a point. A complex vector takes
# two columns (real, imaginary) under one name. The sourcing script defines
# fail, which every error here ends in.

# rows of {scale value ...} for the named columns, a complex value as {re im}
proc read_table {path scale names {complex 0}} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set lines [split [read $channel] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne $scale} { fail "$path: the first column is not $scale" }
    set places {}
    foreach name $names {
        set place [lsearch -exact $header $name]
        if {$place < 0 && [string match v(*) $name]} {
            set place [lsearch -exact $header [string range $name 2 end-1]]
        }
        if {$place < 0 || ($complex && [lindex $header $place+1] ne $name)} {
            fail "$path: no [expr {$complex ? {complex } : {}}]column $name"
        }
        lappend places $place
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} continue
        if {[llength $words] != [llength $header]} { fail "$path:$number: [llength $words] fields" }
        foreach word $words {
            if {![string is double -strict $word]} { fail "$path:$number: '$word' is no number" }
        }
        set row [list [lindex $words 0]]
        foreach place $places {
            if {$complex} {
                lappend row [lrange $words $place $place+1]
            } else {
                lappend row [lindex $words $place]
            }
        }
        lappend rows $row
    }
    return $rows
}

# the run folder: the first argument, else $SIGNOFF_DIR
proc run_folder {} {
    global argc argv env
    if {$argc > 0} { return [lindex $argv 0] }
    if {[info exists env(SIGNOFF_DIR)]} { return $env(SIGNOFF_DIR) }
    fail "no run folder: set SIGNOFF_DIR"
}

# linear interpolation of ys at x, xs rising
proc value_at {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} { fail "$x lies outside the record" }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    if {$x1 == $x0} { return $y0 }
    return [expr {$y0 + ([lindex $ys $high] - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
