#!/usr/bin/env tclsh
# Tests of benches/stress.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases stress]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_test.[pid]]
set passed 0
set failed 0

# One run folder from the case files. Returns {exit_code stdout}.
proc run_stress {netlist data {options ""}} {
    global cases scratch root
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $cases $netlist] [file join $scratch run.sp]
    file copy [file join $cases cells.spice] $scratch
    if {$data ne ""} { file copy [file join $cases $data] [file join $scratch stress.dat] }
    if {$options ne ""} {
        set channel [open [file join $scratch stress.opt] w]
        puts $channel $options
        close $channel
    }
    set code [catch {exec env SIGNOFF_DIR=$scratch tclsh [file join $root benches stress.tcl] 2>@1} output]
    return [list $code $output]
}

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

proc near {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) < 1e-9}]
}

# known answer
lassign [run_stress run.sp known.dat] code output
check "known: exit 0" [expr {$code == 0}] $output
foreach {name expected} {lv_vgs_max_v 1.7 lv_vgd_max_v 1.5 lv_vds_max_v 1.3
        hv_vgs_max_v 3.6 hv_vgd_max_v 1.0 hv_vds_max_v 3.5} {
    set value [figure $output $name]
    check "known: $name = $expected" [near $value $expected] "got $value"
}
foreach line {"# lv_vgs worst xdut.xmp at 2 ns: 1.7000 V"
        "# lv_vgd worst xdut.xmp at 2 ns: 1.5000 V"
        "# lv_vds worst xdut.xs.xmn at 3 ns: 1.3000 V"
        "# hv_vgs worst xhv at 4 ns: 3.6000 V"} {
    check "known: '$line'" [expr {[string first $line $output] >= 0}] $output
}
check "known: no lv_max_v unless asked" [expr {[figure $output lv_max_v] eq ""}]

# time window and class worst
lassign [run_stress run.sp known.dat "from 2.5e-9\nworst lv"] code output
check "window: lv_vgs_max_v = 1.2 after 2.5 ns" [near [figure $output lv_vgs_max_v] 1.2] $output
check "window: worst lv_vgs in xdut.xs.xmn at 4 ns" \
    [expr {[string first "# lv_vgs worst xdut.xs.xmn at 4 ns" $output] >= 0}] $output
check "window: lv_max_v = 1.3" [near [figure $output lv_max_v] 1.3] $output

# appended record
lassign [run_stress run.sp two_records.dat] code output
check "records: lv_vgs_max_v = 1.9" [near [figure $output lv_vgs_max_v] 1.9] $output
check "records: found in record 2" \
    [expr {[string first "# lv_vgs worst xdut.xmp at 1 ns in record 2" $output] >= 0}] $output

# worst picked in either order
foreach netlist {worst_first.sp worst_last.sp} {
    foreach {data time} {peak_early.dat "0 ns" peak_late.dat "2 ns"} {
        lassign [run_stress $netlist $data] code output
        check "order $netlist $data: lv_vds_max_v = 1.1" [near [figure $output lv_vds_max_v] 1.1] $output
        check "order $netlist $data: xa at $time" \
            [expr {[string first "# lv_vds worst xa at $time" $output] >= 0}] $output
    }
}

# inputs that must fail
foreach {name netlist data} {
    "missing data file" run.sp ""
    "missing node" run.sp missing_node.dat
    "garbled number" run.sp garbled.dat
    "empty record" run.sp empty.dat
    "unclassified card" unknown_card.sp peak_early.dat
} {
    lassign [run_stress $netlist $data] code output
    check "$name: fails" [expr {$code != 0}] $output
    check "$name: no figures" [expr {[string first = $output] < 0}] $output
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
