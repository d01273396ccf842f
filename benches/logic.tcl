#!/usr/bin/env tclsh
# Logic bench: the testbench around the model in Verilator, the reset test in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
set rtl {rtl/subadc_decoder.sv rtl/correction.sv rtl/stage_logic.sv}
set model {model/stage.sv model/backend.sv}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

source [file join $root benches records.tcl]

# runs a command with its output in a log; on failure shows the log's end
proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-19 end] \n]
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

set folder [file normalize [run_folder]]
file mkdir $folder
cd $root

foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
foreach path [concat $rtl $model benches/logic_bench.sv benches/logic_reset.sv] {
    if {![file exists $path]} { fail "missing $path" }
}
foreach name {logic_bench.log logic_bench_skew.log logic_reset.log} { file delete [file join $folder $name] }

# testbench around the model
set build [file join $folder logic_obj]
file delete -force $build
run [file join $folder logic_build.log] verilator --binary --timing --sched-zero-delay --timescale 1ns/1ps \
    -j 2 --top-module logic_bench -Mdir $build -o logic_bench {*}$rtl {*}$model benches/logic_bench.sv
run [file join $folder logic_bench.log] [file join $build logic_bench]
# again with the clock 250 ps after the fall of p2, where the timeout's
# latch and the code register no longer switch in one time step
run [file join $folder logic_bench_skew.log] [file join $build logic_bench] +clock_skew_ps=250

# reset test
set image [file join $folder logic_reset.vvp]
run [file join $folder logic_reset_build.log] iverilog -g2012 -o $image -s logic_reset {*}$rtl benches/logic_reset.sv
run [file join $folder logic_reset.log] vvp -n $image

if {[catch {exec tclsh [file join $root benches logic_post.tcl] $folder 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
