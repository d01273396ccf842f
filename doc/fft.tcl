#!/usr/bin/env tclsh
# Writes doc/fft.rst from the runs that `make fft-all` leaves in
# build/fft/CORNER: the model bench's command.log and the commit of each run.
# Usage: fft.tcl FOLDER

set corners {typical slow_cold slow_hot fast_hot}
set figure_names {enob_bits sndr_nyquist_db gain_error_pct residue_mismatch_mv}

# One run: {commit ... figures {name value ...} records {{MHz periods points
# SNDR} ...} failure text}. A run that printed nothing is a failure, not an
# error; a line that looks like a figure or a record and does not read is
# an error.
proc read_run {folder corner} {
    global figure_names
    set run [file join $folder $corner]
    if {[catch {open [file join $run commit]} channel]} { error "$corner: no commit recorded" }
    set commit [string trim [read $channel]]
    close $channel
    if {![regexp {^[0-9a-f]{7,40}(-dirty)?$} $commit]} { error "$corner: bad commit '$commit'" }

    set result [dict create commit $commit figures {} records {} failure ""]
    set path [file join $run spec model $corner command.log]
    if {[catch {open $path} channel]} {
        dict set result failure "no output from the model bench"
        return $result
    }
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {$name ni $figure_names} continue
            if {![string is double -strict $value]} { error "$path: cannot read '$line'" }
            dict set result figures $name $value
        } elseif {[string match "# * MHz (*" $line]} {
            if {![regexp {^# ([0-9.]+) MHz \((\d+) periods in (\d+) points\): SNDR (-?[0-9.]+) dB$} $line -> mhz periods points sndr]} {
                error "$path: cannot read '$line'"
            }
            dict lappend result records [list $mhz $periods $points $sndr]
        } elseif {[regexp {^model: (.*)$} $line -> message]} {
            dict set result failure $message
        }
    }
    if {[dict get $result failure] eq "" && [dict size [dict get $result figures]] == 0} {
        dict set result failure "the model bench printed no figure"
    }
    return $result
}

proc cell {value {format %.2f}} {
    if {$value eq ""} { return "none" }
    format $format $value
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return ""
}

proc table_row {cells} {
    puts "   * - [lindex $cells 0]"
    foreach text [lrange $cells 1 end] { puts "     - $text" }
}

proc main {folder} {
    global corners
    set runs {}
    foreach corner $corners {
        if {![file isdirectory [file join $folder $corner]]} {
            lappend runs $corner [dict create commit "" figures {} records {} failure "not run"]
            continue
        }
        lappend runs $corner [read_run $folder $corner]
    }

    puts "Model spectra"
    puts "============="
    puts ""
    puts "The model of the stage was run with longer records than CI takes, by"
    puts "``make fft-all`` (one corner: ``make fft CORNER=...``). Each corner's"
    puts "parameters come from the model bench's own block simulations at that"
    puts "corner, exactly as in CI, and only the record is longer. The input is a"
    puts "coherent sine at -0.5 dBFS near 2 MHz and near 9.9 MHz, with the model's"
    puts "noise. This page is written by doc/fft.tcl from those runs and is not"
    puts "edited by hand."
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    table_row {Corner Points "Input (MHz)" "SNDR (dB)" "ENOB (bit)" "Input (MHz)" "SNDR (dB)" "Gain error (%)" Commit Note}
    dict for {corner run} $runs {
        set figures [dict get $run figures]
        lassign [dict get $run records] low high
        lassign $low low_mhz - points low_sndr
        lassign $high high_mhz - - high_sndr
        set note [dict get $run failure]
        if {$note eq ""} {
            set note "ran"
        } elseif {$note ne "not run"} {
            set note "failed: $note"
        }
        table_row [list $corner [cell $points %s] [cell $low_mhz %s] [cell $low_sndr] \
            [cell [figure $figures enob_bits]] [cell $high_mhz %s] [cell $high_sndr] \
            [cell [figure $figures gain_error_pct] %.4f] [cell [dict get $run commit] %s] $note]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: fft.tcl FOLDER"
        exit 1
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "fft: $message"
        exit 1
    }
}
