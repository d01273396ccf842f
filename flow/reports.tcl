# Reading of the flow's timing and routing reports

namespace eval flow {}

proc flow::read_file {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of a report_checks report that flow/sta.tcl wrote for one
# corner. The path type (max for setup, min for hold) and the corner in the
# header must match, and every path must end in a slack line.
proc flow::worst_slack {path corner type} {
    set worst ""
    set paths 0
    set slacks 0
    set header ""
    set number 0
    foreach line [split [flow::read_file $path] \n] {
        incr number
        if {$header eq "" && [string trim $line] ne ""} {
            set header $line
            if {![regexp {^# corner (\S+)$} $line -> found]} {
                error "$path:$number: no corner header"
            }
            if {$found ne $corner} { error "$path: corner $found, expected $corner" }
            continue
        }
        if {[regexp {^Startpoint: } $line]} { incr paths }
        if {[regexp {^Path Type:} $line]} {
            if {![regexp {^Path Type: (max|min)\s*$} $line -> found]} {
                error "$path:$number: unparsed line '$line'"
            }
            if {$found ne $type} { error "$path:$number: path type $found, expected $type" }
        }
        if {[string first slack $line] < 0 && [string first VIOLATED $line] < 0} { continue }
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value status]} {
            error "$path:$number: unparsed line '$line'"
        }

        # A slack that disagrees with its own verdict is a garbled line.
        if {($status eq "MET" && $value < 0) || ($status eq "VIOLATED" && $value > 0)} {
            error "$path:$number: slack $value marked $status"
        }
        incr slacks
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$header eq ""} { error "$path: empty report" }
    if {$slacks == 0} { error "$path: no path" }
    if {$slacks != $paths} { error "$path: $paths paths but $slacks slack lines" }
    return $worst
}

# Violations left by detailed routing: the count after its last iteration,
# from a log that reached the end of detailed routing.
proc flow::route_violations {path} {
    set count ""
    set complete 0
    set number 0
    foreach line [split [flow::read_file $path] \n] {
        incr number
        if {[string first "DRT-0198" $line] >= 0} {
            if {![regexp {^\[INFO DRT-0198\] Complete detail routing\.\s*$} $line]} {
                error "$path:$number: unparsed line '$line'"
            }
            if {$count eq ""} { error "$path:$number: routing complete before any count" }
            set complete 1
        }
        if {[string first "DRT-0199" $line] < 0 && [string first "Number of violations" $line] < 0} {
            continue
        }
        if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} $line -> value]} {
            error "$path:$number: unparsed line '$line'"
        }
        if {$complete} { error "$path:$number: count after the end of routing" }
        set count $value
    }
    if {$count eq ""} { error "$path: no violation count" }
    if {!$complete} { error "$path: detailed routing did not complete" }
    return $count
}

# The three figures from a folder of sta.tcl reports and the routing log,
# each slack the worse of the two corners
proc flow::figures {reports route_log} {
    set figures [dict create]
    foreach {check type} {setup max hold min} {
        set worst ""
        foreach corner {slow fast} {
            set value [flow::worst_slack [file join $reports ${check}_$corner.rpt] $corner $type]
            dict set figures ${check}_$corner $value
            if {$worst eq "" || $value < $worst} { set worst $value }
        }
        dict set figures ${check}_slack_ns $worst
    }
    dict set figures route_violations [flow::route_violations $route_log]
    return $figures
}
