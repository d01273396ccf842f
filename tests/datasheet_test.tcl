#!/usr/bin/env tclsh
# Tests of doc/datasheet.tcl on a small values file with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root doc datasheet.tcl]
source $script
set base [scratch_folder datasheet]

proc write_values {path lines} {
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines { puts $channel $line }
    close $channel
    return $path
}

set values [read_values [write_values $base/good.csv {
    "residue,typical,0.2157,mV,schematic"
    "residue,fast_hot,0.3217,mV,schematic"
    {comparator_offset,"typical, 3sigma of 30 samples",31.66,mV,schematic}
    {comparator_offset,"typical, 3sigma of 30 samples",-31.46,mV,schematic}
    {comparator_offset_k1,"fast_hot k=1, 3sigma of 30 samples",30.02,mV,schematic}
}]]
set residue [dict get $values residue]
check "one value a corner" [expr {[cell $residue typical] eq "0.216" && [cell $residue fast_hot] eq "0.322"}]
check "a corner not run is blank" [expr {[cell $residue slow_cold] eq ""}]
check "both ends of a 3 sigma row, either order" [expr {[cell [dict get $values comparator_offset] typical] eq "-31.5 to 31.7"}]
check "a row at a parameter keeps its corner" [expr {[cell [dict get $values comparator_offset_k1] fast_hot] eq "30.0"}]

check "met within max" [expr {[status {max 2.0} $residue] eq "met"}]
check "missed over max" [expr {[status {max 0.3} $residue] eq "missed"}]
check "missed under min, either end" [expr {[status {min -31.0 max 45} [dict get $values comparator_offset]] eq "missed"}]
check "nothing found is not run" [expr {[status {max 1} {}] eq "not run"}]

check "model rows" [expr {[netlist model.enob_bits] eq "model"}]
check "stage rows are extracted" [expr {[netlist stage.residue_error_mv] eq "extracted"}]
check "transfer rows are schematic" [expr {[netlist transfer.sat_margin_min_mv] eq "schematic"}]

check "a garbled value fails" [catch {read_values [write_values $base/bad.csv {"residue,typical,abc,mV,schematic"}]}]
check "a short line fails" [catch {read_values [write_values $base/short.csv {"residue,typical"}]}]
check "a missing file fails" [catch {read_values $base/none.csv}]
set channel [open $base/header.csv w]
puts $channel "name,value"
close $channel
check "another header fails" [catch {read_values $base/header.csv}]
finish datasheet_test $base
