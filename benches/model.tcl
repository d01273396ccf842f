#!/usr/bin/env tclsh
# The stage's real-number model, its parameters from block simulations at the corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_fit.tcl]
source [file join $root benches spectrum.tcl]

set sample_rate 20e6
set full_scale 0.5
set amplitude [expr {$full_scale * 10 ** (-0.5 / 20)}]
set transistor_levels 32

# every cell that the decks instantiate comes from the netlist
set netlist_cells {core mdac bias bootstrap_switch comparator decoder}

# deck, body file, parameters; longest first, at most three at a time
set decks {
    amplify model_amplify.sp {}
    cycle model_cycle.sp {}
    comparator_k5_minus model_comparator.sp {k 5 sign -1}
    comparator_k3_minus model_comparator.sp {k 3 sign -1}
    comparator_k1_minus model_comparator.sp {k 1 sign -1}
    comparator_k1_plus model_comparator.sp {k 1 sign 1}
    comparator_k3_plus model_comparator.sp {k 3 sign 1}
    comparator_k5_plus model_comparator.sp {k 5 sign 1}
    capacitors model_capacitors.sp {}
    timeout model_timeout.sp {}
}
set parallel 3

proc setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} { return $env($name) }
    if {$default ne ""} { return $default }
    error "$name is not set"
}

# The deck's title, the corner's header and the netlist, then the body with
# its own includes made absolute and its .param lines set.
proc compose {body_path folder parameters} {
    global env root
    if {[catch {open $body_path} channel]} { error "cannot read $body_path" }
    set lines [split [read $channel] \n]
    close $channel
    set text [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $parameters $name]} {
            set line ".param $name = [dict get $parameters $name]"
            lappend found $name
        }
        lappend text $line
    }
    foreach name [dict keys $parameters] {
        if {$name ni $found} { error "$body_path has no .param $name" }
    }
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $text \n]
    close $channel
}

# ngspice runs, a few at a time; a run fails on its exit status or on an
# error in its log
proc run_decks {jobs limit} {
    global running failures
    set running 0
    set failures {}
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list deck_done $channel $folder]
            incr running
        }
        vwait running
    }
    foreach folder $jobs {
        if {[catch {open [file join $folder run.log]} channel]} {
            lappend failures "[file tail $folder]: no log"
            continue
        }
        set log [read $channel]
        close $channel
        if {[regexp -line {^.*(Error|error:|timestep too small|Simulation interrupted).*$} $log line]} {
            lappend failures "[file tail $folder]: $line"
        }
    }
    if {[llength $failures]} { error "simulation failed: [join $failures {; }]" }
}

proc deck_done {channel folder} {
    global running failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { lappend failures "[file tail $folder]: $message" }
    incr running -1
}

# CPU seconds of this process and of the children that it has waited for,
# from /proc; empty where /proc does not tell
proc cpu_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat]
        set text [read $channel]
        close $channel
        set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
        set ticks [exec getconf CLK_TCK]
        set total [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
    }]} { return "" }
    return $total
}

proc write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# stage model parameters from the block simulations"
    dict for {name value} $parameters {
        switch $name {
            dac_weight - threshold {
                set index 0
                foreach item $value { puts $channel "$name [incr index] $item" }
            }
            compression {
                foreach point $value { puts $channel "compression [lindex $point 0] [lindex $point 1]" }
            }
            default { puts $channel "$name $value" }
        }
    }
    close $channel
}

# one run of the model's bench, its conversions as read back
proc convert {arguments count {parameters stage.parameters}} {
    global binary folder
    set out [file join $folder conversions.txt]
    file delete $out
    set log [file join $folder conversions.log]
    if {[catch {exec $binary +stage_parameters=[file join $folder $parameters] +out=$out {*}$arguments >& $log}]} {
        error "the model's bench failed, see $log"
    }
    return [read_conversions $out $count]
}

proc main {} {
    global root decks parallel netlist_cells binary folder amplitude sample_rate transistor_levels env

    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set netlist [setting SIGNOFF_NETLIST]
    setting SIGNOFF_HEADER
    set seed [setting SIGNOFF_SEED 1]
    set points [setting MODEL_POINTS 4096]
    if {![string is integer -strict $seed]} { error "SIGNOFF_SEED '$seed' is no integer" }

    if {[catch {open $netlist} channel]} { error "cannot read $netlist" }
    set text [read $channel]
    close $channel
    foreach cell $netlist_cells {
        if {![regexp -line "^\\.subckt $cell\\s" $text]} { error "$netlist has no $cell" }
    }

    # block simulations
    set blocks [file join $folder blocks]
    set jobs {}
    foreach {name body parameters} $decks {
        compose [file join $root benches $body] [file join $blocks $name] $parameters
        lappend jobs [file join $blocks $name]
    }
    set cpu_start [cpu_seconds]
    run_decks $jobs $parallel
    set cpu_blocks [cpu_seconds]

    # parameters
    set capacitors [read_capacitors $blocks/capacitors]
    set timeout [read_timeout $blocks/timeout]
    set ac [read_amplify_ac $blocks/amplify]
    set dc [read_amplify_dc $blocks/amplify]
    set cycle [read_cycle $blocks/cycle]
    set thresholds {}
    set decisions {}
    foreach name {k5_minus k3_minus k1_minus k1_plus k3_plus k5_plus} {
        set comparator [read_comparator $blocks/comparator_$name]
        lappend thresholds [dict get $comparator trip]
        lappend decisions {*}[dict get $comparator points]
    }
    set decision [fit_decision $decisions]

    # noise, combined by the noise bench's post
    set noise_folder [file join $blocks noise]
    file mkdir $noise_folder
    set sample [read_settings $blocks/cycle/sample_noise.cfg {sample_charge sample_sum}]
    set amplify [read_settings $blocks/amplify/amplify_noise.cfg {amplify_out}]
    set channel [open [file join $noise_folder noise.cfg] w]
    puts $channel "sample_charge [dict get $sample sample_charge]"
    puts $channel "sample_sum [dict get $sample sample_sum]"
    puts $channel "ratio [dict get $ac ratio]"
    puts $channel "amplify_out [dict get $amplify amplify_out]"
    puts $channel "gain [dict get $capacitors gain]"
    close $channel
    if {[catch {exec tclsh [file join $root benches noise.tcl] $noise_folder} output]} {
        error "noise: $output"
    }
    set noise [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set noise $name $value }
    }
    foreach name {sample_uvrms amplify_uvrms input_uvrms} {
        if {![dict exists $noise $name]} { error "noise: no $name" }
    }

    set parameters [dict create \
        dac_weight [dict get $capacitors dac_weight] \
        loop_gain [dict get $ac loop_gain] \
        tau [dict get $cycle tau] \
        slew [dict get $cycle slew] \
        replica_offset [dict get $dc replica_offset] \
        replica_slope [dict get $dc replica_slope] \
        replica_tau [dict get $ac replica_tau] \
        threshold $thresholds \
        decision_time [dict get $decision decision_time] \
        regeneration [dict get $decision regeneration] \
        timeout [dict get $timeout timeout] \
        sample_noise [expr {[dict get $noise sample_uvrms] * 1e-6}] \
        amplifier_noise [expr {[dict get $noise amplify_uvrms] * 1e-6}] \
        compression [dict get $dc compression]]
    write_parameters [file join $folder stage.parameters] $parameters

    puts [format "# capacitors: stage gain %.5f, half-unit weights %s" [dict get $capacitors gain] \
        [join [lmap w [dict get $capacitors dac_weight] {format %.5f $w}]]]
    puts [format "# loop gain %.1f dB at 1 kHz (%.1f dB from the dc slope)" \
        [expr {20 * log10([dict get $ac loop_gain])}] [expr {20 * log10(-1 / [dict get $dc dc_slope] - 1)}]]
    puts [format "# settling: tau %.3f ns, slew %.3f V/ns over a %.3f V step; replica lag %.3f ns" \
        [expr {[dict get $cycle tau] * 1e9}] [expr {[dict get $cycle slew] * 1e-9}] [dict get $cycle step] \
        [expr {[dict get $ac replica_tau] * 1e9}]]
    puts [format "# replica against inner: %.4f mV offset, %.5f %% slope" \
        [expr {[dict get $dc replica_offset] * 1e3}] [expr {[dict get $dc replica_slope] * 100}]]
    puts "# thresholds (mV): [join [lmap v $thresholds {format %.2f [expr {$v * 1e3}]}]]"
    puts [format "# decision %.3f ns at 1 mV, regeneration %.4f ns; timeout %.3f ns" \
        [expr {[dict get $decision decision_time] * 1e9}] [expr {[dict get $decision regeneration] * 1e9}] \
        [expr {[dict get $timeout timeout] * 1e9}]]
    puts [format "# noise (input, estimate): sample %.1f uV, amplifier %.1f uV, total %.1f uV" \
        [dict get $noise sample_uvrms] [dict get $noise amplify_uvrms] [dict get $noise input_uvrms]]

    # the model under Verilator
    set build [file join $folder model_build]
    file delete -force $build
    set sources [lmap name {stage backend bench} { file join $root model $name.sv }]
    set log [file join $folder verilator.log]
    if {[catch {exec verilator --binary --timing -Wno-ZERODLY -Mdir $build --top-module stage_bench {*}$sources >& $log}]} {
        error "verilator failed, see $log"
    }
    set binary [file join $build Vstage_bench]
    if {![file executable $binary]} { error "verilator built no $binary" }

    # sine records, coherent, at -0.5 dBFS; each figure is printed once
    # known, so that a later failure leaves it in the log
    foreach {name frequency} {enob_bits 2e6 sndr_nyquist_db 9.9e6} {
        set cycles [coherent_cycles $points $frequency $sample_rate]
        set rows [convert [list +mode=sine +points=$points +cycles=$cycles +amplitude=$amplitude +stage_seed=$seed] $points]
        set sndr [sndr_db [lmap row $rows { lindex $row 3 }] $cycles]
        puts [format "# %.4f MHz (%d periods in %d points): SNDR %.2f dB" \
            [expr {$cycles * $sample_rate / $points / 1e6}] $cycles $points $sndr]
        puts [format "%s = %.4f" $name [expr {$name eq "enob_bits" ? [enob_bits $sndr] : $sndr}]]
        if {$name eq "enob_bits"} { file copy -force [file join $folder conversions.txt] [file join $folder sine_2mhz.txt] }
    }

    # The same 2 MHz record with the static errors at the limits of their
    # rows: every threshold 45 mV high (all one way, the worst for the
    # residue's range), each half unit 0.39 % off C_F / 2 in turn and all 0.29 % large
    # together, and the replica 20 mV off. The corner's own draw has none of
    # them, since it runs without mismatch.
    set limits $parameters
    dict set limits threshold [lmap value $thresholds { expr {$value + 0.045} }]
    set index 0
    dict set limits dac_weight [lmap weight [dict get $capacitors dac_weight] {
        expr {$weight * (1 + 0.0029 * 4 / 3.0) * (1 + ([incr index] % 2 ? 0.0039 : -0.0039))}
    }]
    dict set limits replica_offset [expr {[dict get $dc replica_offset] + 0.020}]
    write_parameters [file join $folder limits.parameters] $limits
    set cycles [coherent_cycles $points 2e6 $sample_rate]
    set rows [convert [list +mode=sine +points=$points +cycles=$cycles +amplitude=$amplitude +stage_seed=$seed] \
        $points limits.parameters]
    set sndr [sndr_db [lmap row $rows { lindex $row 3 }] $cycles]
    puts [format "# 2 MHz with the static errors at their limits: SNDR %.2f dB" $sndr]
    puts [format "enob_at_limits_bits = %.4f" [enob_bits $sndr]]

    # stage gain, static and noise-free, two levels inside each D
    set levels_path [file join $folder gain_levels.txt]
    set channel [open $levels_path w]
    foreach centre {-0.40625 -0.25 -0.125 0 0.125 0.25 0.40625} {
        puts $channel [expr {$centre - 0.03}]
        puts $channel [expr {$centre + 0.03}]
    }
    close $channel
    set rows [convert [list +mode=levels +levels=$levels_path +stage_noise=0] 14]
    set gain [stage_gain $rows]
    puts [format "gain_error_pct = %.4f" [expr {abs($gain / 4 - 1) * 100}]]

    set cpu_model [cpu_seconds]
    if {$cpu_start ne "" && $cpu_model ne ""} {
        puts [format "# CPU: block simulations %.0f s, the model's build and records %.0f s" \
            [expr {$cpu_blocks - $cpu_start}] [expr {$cpu_model - $cpu_blocks}]]
    }

    # at typical, the transistors' residue at their own 32 levels
    if {$corner eq "typical"} {
        set script [file join $root benches levels.tcl]
        if {![file exists $script]} { error "benches/levels.tcl is missing" }
        set levels_folder [file join $folder levels]
        file mkdir $levels_folder
        if {[catch {exec tclsh $script $levels_folder 2>@1} message]} { error "levels.tcl failed: $message" }
        set transistors [read_levels [file join $levels_folder levels.dat] $transistor_levels]
        set channel [open $levels_path w]
        foreach row $transistors { puts $channel [lindex $row 0] }
        close $channel
        set rows [convert [list +mode=levels +levels=$levels_path +stage_noise=0] $transistor_levels]
        file copy -force [file join $folder conversions.txt] [file join $folder levels_model.txt]
        lassign [worst_mismatch $rows $transistors] worst place
        foreach ours $rows theirs $transistors {
            if {[lindex $ours 1] != [lindex $theirs 1]} {
                puts "# at [lindex $ours 0] V the model decides D = [lindex $ours 1], the transistors [lindex $theirs 1]"
            }
        }
        puts [format "# worst at %.4f V: model %.5f V, transistors %.5f V" [lindex $rows $place 0] \
            [lindex $rows $place 2] [lindex $transistors $place 2]]
        puts [format "residue_mismatch_mv = %.4f" [expr {$worst * 1e3}]]
        set cpu_end [cpu_seconds]
        if {$cpu_model ne "" && $cpu_end ne ""} {
            puts [format "# CPU: transistor levels and their model run %.0f s" [expr {$cpu_end - $cpu_model}]]
        }
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
