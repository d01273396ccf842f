#!/usr/bin/env tclsh
# Writes doc/crossings.rst from the signoff tables that `make crossings` leaves
# in build/crossings/BENCH/CORNER/spec/table.md, with the commit of each run
# from BENCH/CORNER/commit. Usage: crossings.tcl FOLDER

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

if {$argc != 1} { fail "usage: crossings.tcl FOLDER" }
lassign $argv folder

set corners {
    fast_hot_low       "ff, 1.08 V, 105 C, vddh 3.0 V, bcs passives"
    fast_cold          "ff, 1.32 V, -40 C, vddh 3.6 V, bcs passives"
    typical_hot        "tt, 1.2 V, 105 C, vddh 3.3 V"
    slow_passives_low  "ss, 1.08 V, 105 C, vddh 3.0 V, bcs passives"
    fast_passives_high "ff, 1.32 V, 105 C, vddh 3.6 V, wcs passives"
}
set corner_names [dict keys $corners]

# one signoff table: {row limit value unit status} a line
proc read_table {path} {
    if {[catch {open $path} channel]} { return "" }
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "| Row | Limit | Worst | Unit |*| Status |" [lindex $lines 0]]} {
        fail "$path: not a signoff table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {[string trim $line] eq ""} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[llength $cells] != 8} { fail "$path: cannot read '$line'" }
        lassign $cells row limit worst unit where least greatest status
        lappend rows [list $row $limit $worst $unit $status]
    }
    if {$rows eq ""} { fail "$path: no rows" }
    return $rows
}

# cells by bench, row and corner
set benches [lsort [glob -nocomplain -tails -type d -directory $folder *]]
if {$benches eq ""} { fail "nothing under $folder" }
set order {}
set commits {}
foreach bench $benches {
    foreach corner $corner_names {
        set table [file join $folder $bench $corner spec table.md]
        if {![file isdirectory [file join $folder $bench $corner]]} continue
        if {[catch {open [file join $folder $bench $corner commit]} channel]} {
            fail "$bench at $corner: no commit recorded"
        }
        set commit [string trim [read $channel]]
        close $channel
        if {![regexp {^[0-9a-f]{7,40}$} $commit]} { fail "$bench at $corner: bad commit '$commit'" }
        dict lappend commits $commit "$bench at $corner"
        set rows [read_table $table]
        if {$rows eq ""} {
            set cell($bench,,$corner) "run failed, see its log"
            if {[lsearch -exact $order [list $bench ""]] < 0} { lappend order [list $bench ""] }
            continue
        }
        foreach row $rows {
            lassign $row name limit worst unit status
            set key [list $bench $name]
            if {[lsearch -exact $order $key] < 0} { lappend order $key }
            set limits($key) "$limit $unit"
            set text [expr {$worst eq "" ? "none" : "$worst"}]
            if {![string match "met*" $status]} { append text " ($status)" }
            set cell($bench,$name,$corner) $text
        }
    }
}

puts "Crossings"
puts "========="
puts ""
puts "Each block's shortest bench was run once at the crossings of the"
puts "specification's ranges, outside CI, by ``make crossings``. The commit of"
puts "each run is listed below the tables. The corners add to the four locked"
puts "ones (slow_cold is the slow and cold crossing and runs in CI). The core is"
puts "simulated from its extraction in every bench that contains it, and the"
puts "other blocks from their netlists. Mismatch is drawn only in the rows that"
puts "take samples. The whole stage runs at three of the crossings, so its"
puts "other cells read \"not run\". A cell that is not met carries the status"
puts "that signoff printed (signoff says \"on the schematic\" whenever a block"
puts "of the bench has no layout). This page is written by doc/crossings.tcl"
puts "from the signoff tables of those runs and is not edited by hand."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Corner"
puts "     - Conditions"
foreach corner $corner_names {
    puts "   * - $corner"
    puts "     - [dict get $corners $corner]"
}
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Bench"
puts "     - Row"
puts "     - Limit"
foreach corner $corner_names { puts "     - $corner" }
foreach key $order {
    lassign $key bench name
    puts "   * - $bench"
    puts "     - [expr {$name eq "" ? "" : $name}]"
    puts "     - [expr {[info exists limits($key)] ? $limits($key) : ""}]"
    foreach corner $corner_names {
        set text [expr {[info exists cell($bench,$name,$corner)] ? $cell($bench,$name,$corner) : "not run"}]
        puts "     - $text"
    }
}

puts ""
puts "Runs and their commits:"
puts ""
dict for {commit runs} $commits {
    set benches_run [lsort -unique [lmap run $runs { lindex $run 0 }]]
    puts "- $commit: [join $benches_run {, }]"
}
