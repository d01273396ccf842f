#!/usr/bin/env tclsh
# Tests of benches/levels.tcl on logs and levels with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root benches levels.tcl]
source $script
set base [scratch_folder levels]

proc write_log {path lines} {
    set channel [open $path w]
    puts $channel "Circuit: test\n"
    foreach line $lines { puts $channel $line }
    close $channel
    return $path
}

# D counts the outputs above half the supply, minus 3
check "D of six high" [expr {[decision {1.2 1.2 1.2 1.2 1.2 1.2} 1.2] == 3}]
check "D of none high" [expr {[decision {0 0 0 0 0 0} 1.2] == -3}]
check "D of two high" [expr {[decision {0 0.7 0 0.5 0 1.1} 1.2] == -1}]
check "five outputs fail" [catch {decision {0 0 0 0 0} 1.2}]
check "a word for an output fails" [catch {decision {0 0 x 0 0 0} 1.2}]

# two cycles read, in either order in the log
set good [write_log [file join $base good.log] {
    "level_result 2 -0.2001 1.2 1.2 1.2 1.2 0 0"
    "level_result 1 0.4957 1.2 1.2 1.2 1.2 1.2 1.2"
}]
set results [read_results $good 1.2 {1 2}]
check "cycle 1 residue" [expr {abs([lindex [dict get $results 1] 1] - 0.4957) < 1e-9}]
check "cycle 1 D" [expr {[lindex [dict get $results 1] 0] == 3}]
check "cycle 2 residue" [expr {abs([lindex [dict get $results 2] 1] + 0.2001) < 1e-9}]
check "cycle 2 D" [expr {[lindex [dict get $results 2] 0] == 1}]

# broken logs fail
set missing [write_log [file join $base missing.log] {"level_result 1 0.1 0 0 0 1.2 1.2 1.2"}]
check "a missing cycle fails" [catch {read_results $missing 1.2 {1 2}}]
set garbled [write_log [file join $base garbled.log] {
    "level_result 1 0.1 0 0 0 1.2 1.2 1.2" "level_result 2 nan? 0 0 0 1.2 1.2 1.2"}]
check "a garbled residue fails" [catch {read_results $garbled 1.2 {1 2}}]
set short [write_log [file join $base short.log] {
    "level_result 1 0.1 0 0 0 1.2 1.2" "level_result 2 0.1 0 0 0 1.2 1.2 1.2"}]
check "a short line fails" [catch {read_results $short 1.2 {1 2}}]
set twice [write_log [file join $base twice.log] {
    "level_result 1 0.1 0 0 0 1.2 1.2 1.2" "level_result 1 0.2 0 0 0 1.2 1.2 1.2"}]
check "a cycle read twice fails" [catch {read_results $twice 1.2 {1}}]
set broken [write_log [file join $base failed.log] {
    "Error: no such vector v(outp)" "level_result 1 0.1 0 0 0 1.2 1.2 1.2"}]
check "a simulator error fails" [catch {read_results $broken 1.2 {1}}]
check "no log fails" [catch {read_results [file join $base none.log] 1.2 {1}}]

# input: the first level from t = 0, the next one stepping at 100 ns
set points [input_points {0.1 -0.2} 1]
check "positive side" [expr {$points eq "0 0.650000 50n 0.650000 50.1n 0.650000 100n 0.650000 100.1n 0.500000"}]
set points [input_points {0.1 -0.2} -1]
check "negative side" [expr {$points eq "0 0.550000 50n 0.550000 50.1n 0.550000 100n 0.550000 100.1n 0.700000"}]

# reads at 48.9 ns and 45 ns into cycles 1 and 2
set text [measures 2]
check "residue read at 98.9 ns" [expr {[string first "meas tran outp1 find v(outp) at=98.9n" $text] >= 0}]
check "D read at 145 ns" [expr {[string first "meas tran t6_2 find v(t6) at=145n" $text] >= 0}]
check "one result line a cycle" [expr {[regexp -all {echo "level_result} $text] == 2}]

# a template field left open fails
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
check "an unknown field fails" [catch {write_deck [file join $base deck.sp] "x @OTHER@" {0.1} $root}]
check "a filled template passes" [expr {![catch {write_deck [file join $base deck.sp] "x @INPUT_P@ @STOP@" {0.1 0.2} $root}]}]

finish levels_test $base
