#!/usr/bin/env tclsh
# Runs every tests/*_test.tcl and adds up their closing lines

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach test [lsort [glob -directory $folder *_test.tcl]] {
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {![regexp {(\d+) passed, (\d+) failed\s*$} $output -> p f]} {
        puts "[file tail $test]: no closing line"
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    if {$status && $f == 0} {
        puts "[file tail $test]: exited with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
