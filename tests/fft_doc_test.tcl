#!/usr/bin/env tclsh
# Tests of doc/fft.tcl on made-up runs of the model bench

source [file join [file dirname [info script]] common.tcl]
source [file join $root doc fft.tcl]

# a run folder as make fft leaves it; log "" leaves the log out
proc make_run {folder corner commit log} {
    set run [file join $folder $corner]
    file mkdir [file join $run spec model $corner]
    if {$commit ne ""} {
        set channel [open [file join $run commit] w]
        puts $channel $commit
        close $channel
    }
    if {$log ne ""} {
        set channel [open [file join $run spec model $corner command.log] w]
        puts -nonewline $channel $log
        close $channel
    }
}

set good "# capacitors: stage gain 4.00000
# 1.9998 MHz (1639 periods in 16384 points): SNDR 60.47 dB
# 9.9011 MHz (8111 periods in 16384 points): SNDR 60.41 dB
enob_bits = 9.7524
sndr_nyquist_db = 60.4100
gain_error_pct = 0.0219
"

set base [scratch_folder fft_doc]

make_run $base/good typical 1a2b3c4 $good
set run [value {read_run $base/good typical}]
check "good: commit" [expr {[dict get $run commit] eq "1a2b3c4"}]
check "good: ENOB" [expr {[dict get $run figures enob_bits] == 9.7524}]
check "good: gain error" [expr {[dict get $run figures gain_error_pct] == 0.0219}]
check "good: two records in order" [expr {[dict get $run records] eq {{1.9998 1639 16384 60.47} {9.9011 8111 16384 60.41}}}]
check "good: no failure" [expr {[dict get $run failure] eq ""}]

make_run $base/failed slow_cold 1a2b3c4-dirty "$good\nmodel: levels.tcl failed\n"
set run [value {read_run $base/failed slow_cold}]
check "failed: failure kept with the figures" \
    [expr {[dict get $run failure] eq "levels.tcl failed" && [dict get $run figures enob_bits] == 9.7524}]

make_run $base/empty slow_hot 1a2b3c4 ""
set run [value {read_run $base/empty slow_hot}]
check "no log: a failure" [expr {[dict get $run failure] ne "" && [dict get $run figures] eq ""}]

make_run $base/silent fast_hot 1a2b3c4 "# nothing\n"
set run [value {read_run $base/silent fast_hot}]
check "no figure: a failure" [expr {[dict get $run failure] ne ""}]

make_run $base/garbled typical 1a2b3c4 "enob_bits = 9.7x\n"
check "garbled figure: fails" [fails {read_run $base/garbled typical}]
make_run $base/record typical 1a2b3c4 "# 1.9998 MHz (1639 periods in points): SNDR 60.47 dB\n"
check "garbled record: fails" [fails {read_run $base/record typical}]
make_run $base/nocommit typical "" $good
check "no commit: fails" [fails {read_run $base/nocommit typical}]
make_run $base/badcommit typical "HEAD" $good
check "bad commit: fails" [fails {read_run $base/badcommit typical}]

# the page: every corner a row, failures and missing runs written down
make_run $base/page typical 1a2b3c4 $good
make_run $base/page slow_cold 5d6e7f8 "$good\nmodel: simulation failed: cycle\n"
set status [catch {exec tclsh [file join $root doc fft.tcl] $base/page} page]
check "page: written" [expr {$status == 0}]
check "page: typical ENOB" [string match "*\n   \* - typical\n     - 16384\n     - 1.9998\n     - 60.47\n     - 9.75\n*" $page]
check "page: slow_cold failure" [string match "*failed: simulation failed: cycle*" $page]
check "page: fast_hot not run" [string match "*\n   \* - fast_hot\n*     - not run*" $page]
set status [catch {exec tclsh [file join $root doc fft.tcl] $base/badcommit} page]
check "page: a bad run fails" [expr {$status != 0}]

finish fft_doc $base
