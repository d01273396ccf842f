#!/usr/bin/env tclsh
# Capacitor ratios of the MDAC from its measured capacitors
#
# Reads mdac_match.dat from the run folder ($SIGNOFF_DIR, or the first
# argument): a comment line, then "NAME POSITIVE NEGATIVE" lines in farads
# for unit1 .. unit6 (the half units) and feedback (Cf) of each side. Per
# side it prints the residue gain (Cf + the six half units) / Cf against 4,
# and each half unit against Cf / 2, as errors in percent, and Cf in fF.

set names {unit1 unit2 unit3 unit4 unit5 unit6 feedback}

proc fail {message} {
    puts stderr "mdac_match: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

set path [file join [run_folder] mdac_match.dat]
if {[catch {open $path} channel]} { fail "cannot read $path" }
set found [dict create]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3 || [lindex $words 0] ni $names} { fail "$path: cannot parse '$line'" }
    lassign $words name positive negative
    foreach value [list $positive $negative] {
        if {![string is double -strict $value] || $value < 10e-15 || $value > 1e-12} {
            fail "$path: $name is $value F, no capacitor of the MDAC"
        }
    }
    if {[dict exists $found $name]} { fail "$path: $name twice" }
    dict set found $name [list $positive $negative]
}
close $channel
foreach name $names {
    if {![dict exists $found $name]} { fail "$path: no $name" }
}

foreach side {p n} place {0 1} {
    set feedback [lindex [dict get $found feedback] $place]
    set total $feedback
    foreach unit {1 2 3 4 5 6} {
        set half [lindex [dict get $found unit$unit] $place]
        set total [expr {$total + $half}]
        puts [format "unit${unit}_${side}_pct = %.5f" [expr {($half / ($feedback / 2) - 1) * 100}]]
    }
    puts [format "gain_${side}_pct = %.5f" [expr {($total / $feedback / 4 - 1) * 100}]]
    puts [format "feedback_${side}_ff = %.3f" [expr {$feedback * 1e15}]]
}
