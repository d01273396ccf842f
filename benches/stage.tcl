#!/usr/bin/env tclsh
# Residue, decisions, common mode and power of the stage transient
#
# Reads from the run folder ($SIGNOFF_DIR, or the folder given as the first
# argument):
#   stage.dat  ngspice wrdata with wr_singlescale and wr_vecnames: a header
#              of names, then time and v(outp) v(outn) v(t1)..v(t6) v(inp_s)
#              v(inn_s) a line
#   stage.cfg  "key value" lines: period cycles skip residue_at decision_at
#              cm_from settle_from vref vdd vddh charge_vdd charge_vddh
#              charge_window
# The first skip cycles are printed but not judged.
# Cycle k samples the input held during its p1, so vin(k) is read at
# k*period + residue_at/2; D(k) is the number of t lines above vdd/2 at
# decision_at, less 3.

set config_keys {period cycles skip residue_at decision_at cm_from settle_from vref
    vdd vddh charge_vdd charge_vddh charge_window}
set columns {outp outn t1 t2 t3 t4 t5 t6 inp_s inn_s}

proc fail {message} {
    puts stderr "stage: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

proc is_number {text} {
    return [string is double -strict $text]
}

proc read_config {path} {
    global config_keys
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set config [dict create]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![is_number [lindex $line 1]]} {
            fail "$path: cannot parse '$line'"
        }
        dict set config [lindex $line 0] [lindex $line 1]
    }
    close $channel
    foreach key $config_keys {
        if {![dict exists $config $key]} { fail "$path: no $key" }
    }
    return $config
}

# time column and one list a named column
proc read_data {path} {
    global columns
    set rows [read_table $path time [lmap name $columns { string cat v( $name ) }]]
    if {[llength $rows] < 2} { fail "$path: no record" }
    set data [dict create time [lmap row $rows { lindex $row 0 }]]
    set place 0
    foreach name $columns {
        incr place
        dict set data $name [lmap row $rows { lindex $row $place }]
    }
    return $data
}

# linear interpolation at one time

proc ideal_code {vin vref} {
    set code -3
    foreach j {1 2 3 4 5 6} {
        if {$vin > (2 * $j - 7) / 8.0 * $vref} { incr code }
    }
    return $code
}

set folder [run_folder]
set config [read_config [file join $folder stage.cfg]]
set data [read_data [file join $folder stage.dat]]
dict with config {}
if {$skip < 0 || $skip >= $cycles} { fail "skip $skip leaves no cycle to judge" }
set times [dict get $data time]

proc at {name t} {
    global data times
    return [value_at $times [dict get $data $name] $t]
}

set worst_error 0.0
set worst_cm 0.0
set worst_drift 0.0
set code_errors 0
for {set k 0} {$k < $cycles} {incr k} {
    set start [expr {$k * $period}]
    set vin [expr {[at inp_s [expr {$start + $residue_at / 2}]] - [at inn_s [expr {$start + $residue_at / 2}]]}]

    set code -3
    foreach line {t1 t2 t3 t4 t5 t6} {
        if {[at $line [expr {$start + $decision_at}]] > $vdd / 2} { incr code }
    }
    set t [expr {$start + $residue_at}]
    set residue [expr {[at outp $t] - [at outn $t]}]
    set ideal [expr {4 * $vin - $code * $vref}]
    set error [expr {abs($residue - $ideal)}]
    set cm_end [expr {([at outp $t] + [at outn $t]) / 2}]
    set t_cm [expr {$start + $cm_from}]
    set cm_start [expr {([at outp $t_cm] + [at outn $t_cm]) / 2}]
    set cm_step [expr {abs($cm_end - $cm_start)}]
    set t_settle [expr {$start + $settle_from}]
    set drift [expr {abs($residue - ([at outp $t_settle] - [at outn $t_settle]))}]

    set label [expr {$k < $skip ? "warm-up" : "cycle [expr {$k - $skip + 1}]"}]
    puts [format "# %s: vin %+.4f V, D %+d, residue %+.5f V, ideal %+.5f V, error %.3f mV" \
        $label $vin $code $residue $ideal [expr {$error * 1e3}]]
    if {$k < $skip} continue

    if {$code != [ideal_code $vin $vref]} { incr code_errors }
    if {$error > $worst_error} { set worst_error $error }
    if {$cm_step > $worst_cm} { set worst_cm $cm_step }
    if {$drift > $worst_drift} { set worst_drift $drift }
}

# supply charge is negative while a rail delivers it
set power [expr {-($vdd * $charge_vdd + $vddh * $charge_vddh) / $charge_window}]
if {$power <= 0} { fail "the rails deliver no power ($power W)" }

puts [format "residue_error_mv = %.4f" [expr {$worst_error * 1e3}]]
puts "code_errors = $code_errors"
puts [format "cm_settling_error_mv = %.4f" [expr {$worst_cm * 1e3}]]
puts [format "residue_drift_mv = %.4f" [expr {$worst_drift * 1e3}]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
