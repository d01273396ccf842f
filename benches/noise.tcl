#!/usr/bin/env tclsh
# Input-referred noise of the stage from the two phases' .noise results
#
# Reads noise.cfg from the run folder ($SIGNOFF_DIR, or the first argument),
# "key value" lines in volts rms and plain ratios:
#   sample_charge  charge frozen on the sampling capacitors, over C_S
#   sample_sum     differential noise of the summing nodes in the sample state
#   ratio          v(sum) / v(fb) in the amplify state, that is Cf / C_total
#   amplify_out    differential noise at the replica outputs, amplify state
#   gain           the stage gain, 4
# C_total = 4 Cf = C_S + C_P, so C_P / C_S = 1 / (gain * ratio) - 1. The
# parasitic part is added to the charge in amplitude, as if fully correlated,
# and the two phases add in power.

set keys {sample_charge sample_sum ratio amplify_out gain}

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

set folder [run_folder]
set path [file join $folder noise.cfg]
if {[catch {open $path} channel]} { fail "cannot read $path" }
set values [dict create]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
        fail "$path: cannot parse '$line'"
    }
    dict set values {*}$words
}
close $channel
foreach key $keys {
    if {![dict exists $values $key]} { fail "$path: no $key" }
    if {[dict get $values $key] < 0} { fail "$path: $key is negative" }
}
dict with values {}

set parasitic [expr {1.0 / ($gain * $ratio) - 1}]
if {$parasitic < 0} { fail "ratio $ratio leaves a negative parasitic capacitance" }
set sample [expr {$sample_charge + $parasitic * $sample_sum}]
set amplify [expr {$amplify_out / $gain}]
set total [expr {hypot($sample, $amplify)}]

puts [format "# parasitic C_P / C_S %.4f" $parasitic]
puts [format "sample_uvrms = %.3f" [expr {$sample * 1e6}]]
puts [format "amplify_uvrms = %.3f" [expr {$amplify * 1e6}]]
puts [format "input_uvrms = %.3f" [expr {$total * 1e6}]]
