#!/usr/bin/env tclsh
# Bias start-up delay against a live reference
#
# Reads from the run folder ($SIGNOFF_DIR, or the first argument):
#   startup_reference.dat  the run with the loop forced live, then released
#   startup_ramp.dat       the ramp of both rails alone
# both as ngspice wrdata with wr_singlescale and wr_vecnames: time, ibias
# (the ota's diode current), v(vsink), v(vgb), power, v(xdut.start); and
#   startup.cfg            "ramp_end SECONDS"
# The reference levels are the last sample of the reference run. It counts
# as live with ibias at 10 to 40 uA, vsink at 0.7 to 1.3 V and vgb at 1.2 to
# 2.1 V. delay_us is the last time that any output of the ramp run lies more
# than 2 % from its reference, less the end of the ramp, and at least 0; a
# loop that never starts stays outside to the end. A dead reference, or a
# start node still above 0.1 V at the end of the ramp run, prints 99.

set columns {ibias v(vsink) v(vgb) power v(xdut.start)}

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

proc read_record {path} {
    global columns
    set rows [read_table $path time $columns]
    if {[llength $rows] < 2} { fail "$path: no record" }
    return $rows
}

set folder [run_folder]
set path [file join $folder startup.cfg]
if {[catch {open $path} channel]} { fail "cannot read $path" }
set words [regexp -all -inline {\S+} [read $channel]]
close $channel
if {[llength $words] != 2 || [lindex $words 0] ne "ramp_end" || ![string is double -strict [lindex $words 1]]} {
    fail "$path: expected 'ramp_end SECONDS'"
}
set ramp_end [lindex $words 1]

lassign [lrange [lindex [read_record [file join $folder startup_reference.dat]] end] 1 end] \
    ibias_ref vsink_ref vgb_ref power_ref
set ramp [read_record [file join $folder startup_ramp.dat]]

set last_off [lindex $ramp 0 0]
foreach row $ramp {
    lassign $row time ibias vsink vgb
    if {abs($ibias - $ibias_ref) > 0.02 * abs($ibias_ref)
            || abs($vsink - $vsink_ref) > 0.02 * abs($vsink_ref)
            || abs($vgb - $vgb_ref) > 0.02 * abs($vgb_ref)} {
        set last_off $time
    }
}
set delay [expr {max(0.0, ($last_off - $ramp_end) * 1e6)}]

set live [expr {$ibias_ref > 10e-6 && $ibias_ref < 40e-6 && $vsink_ref > 0.7 && $vsink_ref < 1.3
    && $vgb_ref > 1.2 && $vgb_ref < 2.1}]
if {!$live} {
    puts "# the reference run is not in its live window"
    set delay 99
}
if {[lindex $ramp end 5] > 0.1} {
    puts "# the start-up branch is still injecting at the end of the ramp run"
    set delay 99
}

puts [format "ibias_ua = %.4f" [expr {$ibias_ref * 1e6}]]
puts [format "vsink_v = %.5f" $vsink_ref]
puts [format "vgb_v = %.5f" $vgb_ref]
puts [format "power_uw = %.3f" [expr {$power_ref * 1e6}]]
puts [format "delay_us = %.4f" $delay]
