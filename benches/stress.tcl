#!/usr/bin/env tclsh
# Worst terminal-pair voltages of the kit MOS devices in a transient

# The deck leaves its data in the run folder ($SIGNOFF_DIR):
#
#   stress.dat  what ngspice writes with wr_singlescale and wr_vecnames set,
#               for example "wrdata stress.dat all" after the transient. A
#               record is a header line of names (time first, then nodes as
#               NODE or v(NODE)) and one line of numbers a time point, at any
#               step. Columns that no device terminal uses are ignored. A
#               second transient can be appended (set appendwrite) as a
#               record of its own.
#   stress.opt  optional, one setting a line:
#                 from SECONDS   skip the earlier samples of every record
#                 worst CLASS    also print CLASS_max_v, the worst of its pairs
#
# The netlist is run.sp with the relative files that it includes. Every
# device terminal but the bulk must be in the data, unless it is ground.

set mos_classes {sg13_lv_nmos lv sg13_lv_pmos lv sg13_hv_nmos hv sg13_hv_pmos hv}
set passives {cap_cmim cap_rfcmim cparasitic rppd rsil rhigh}
# Conditional blocks (.if) are read whole, every branch; no cell uses them,
# since signoff's cell netlists drop their bodies.
set dot_cards {.param .csparam .lib .option .options .temp .model .ic .nodeset
    .save .func .tran .op .ac .dc .noise .meas .measure .print .plot
    .if .elseif .else .endif}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# netlist cards
# Comment lines may sit between a card and its continuation lines.
proc read_cards {path {has_title 0}} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set lines [split [read $channel] \n]
    close $channel
    if {$has_title} { set lines [lrange $lines 1 end] }

    set cards {}
    set number $has_title
    foreach line $lines {
        incr number
        regsub {;.*|(^|\s)\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match +* $line]} {
            if {$cards eq ""} { fail "$path:$number: continuation without a card" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set include [string trim [lindex $words 1] {"'}]
        if {[string tolower [lindex $words 0]] in {.include .inc}
                && [file pathtype $include] eq "relative"} {
            lappend cards {*}[read_cards [file join [file dirname $path] $include]]
            continue
        }
        lappend cards [list $path:$number $line]
    }
    return $cards
}

# Expressions and spaced key = value pairs become single words.
proc card_words {text} {
    set text [string tolower $text]
    regsub -all {\{[^\}]*\}|'[^']*'} $text {0} text
    regsub -all {\s*=\s*} $text {=} text
    return [regexp -all -inline {\S+} $text]
}

proc plain {words} {
    return [lsearch -all -inline -not -glob $words *=*]
}

# subcircuits and instances
proc parse {cards} {
    global bodies ports globals dot_cards
    set body ""
    set bodies() {}
    set control 0
    foreach card $cards {
        lassign $card where text
        set words [card_words $text]
        set key [lindex $words 0]
        if {$control} {
            if {$key eq ".endc"} { set control 0 }
            continue
        }
        switch -glob -- $key {
            .control { set control 1 }
            .subckt {
                if {$body ne ""} { fail "$where: nested .subckt" }
                set body [lindex $words 1]
                set ports($body) [lsearch -all -inline -not [plain [lrange $words 2 end]] params:]
                set bodies($body) {}
            }
            .ends { set body "" }
            .end { break }
            .global { lappend globals {*}[lrange $words 1 end] }
            .include - .inc {}
            .* { if {$key ni $dot_cards} { fail "$where: unknown card $key" } }
            x* { lappend bodies($body) [list $where [plain $words]] }
            [rclkvifeghbdswat]* {}
            default { fail "$where: cannot classify '$text'" }
        }
    }
}

proc net {node prefix map} {
    if {$node in {0 gnd}} { return 0 }
    if {[dict exists $map $node]} { return [dict get $map $node] }
    if {$node in $::globals} { return $node }
    return $prefix$node
}

# Every kit MOS device as {class path drain gate source}, with ngspice's
# flattened names.
proc flatten {body prefix map depth} {
    global bodies ports mos_classes passives devices
    if {$depth > 50} { fail "subcircuits nest too deep at $prefix" }
    foreach line $bodies($body) {
        lassign $line where words
        set model [lindex $words end]
        set nets {}
        foreach node [lrange $words 1 end-1] { lappend nets [net $node $prefix $map] }
        set path $prefix[lindex $words 0]
        if {[dict exists $mos_classes $model]} {
            if {[llength $nets] != 4} { fail "$where: $path needs d g s b" }
            lappend devices [list [dict get $mos_classes $model] $path {*}[lrange $nets 0 2]]
        } elseif {[info exists ports($model)]} {
            if {[llength $nets] != [llength $ports($model)]} {
                fail "$where: $path has [llength $nets] nodes, $model has [llength $ports($model)] ports"
            }
            set inner {}
            foreach port $ports($model) node $nets { dict set inner $port $node }
            flatten $model $path. $inner [expr {$depth + 1}]
        } elseif {$model ni $passives} {
            fail "$where: unknown subcircuit $model"
        }
    }
}

proc read_options {path} {
    set options [dict create from -inf worst {}]
    if {![file exists $path]} { return $options }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        lassign [regexp -all -inline {\S+} $line] key value
        switch -- $key {
            "" {}
            from {
                if {![regexp $::number_pattern $value]} { fail "$path: bad time '$value'" }
                dict set options from $value
            }
            worst {
                if {$value ni {lv hv}} { fail "$path: no class '$value'" }
                dict lappend options worst $value
            }
            default { fail "$path: unknown setting '$line'" }
        }
    }
    close $channel
    return $options
}

# Columns that the devices use, and the place of each terminal among them.
# Ground takes the extra last place.
proc columns {header} {
    set names [lmap name $header { regsub {^v\((.*)\)$} [string tolower $name] {\1} }]
    if {[lindex $names 0] ne "time"} { fail "the first column is not time" }
    set places [dict create time 0]
    set columns {0}
    foreach device $::devices {
        foreach node [lrange $device 2 4] {
            if {$node eq "0" || [dict exists $places $node]} continue
            set index [lsearch -exact $names $node]
            if {$index < 0} { fail "node $node of [lindex $device 1] is not in the data" }
            dict set places $node [llength $columns]
            lappend columns $index
        }
    }
    dict set places 0 [llength $columns]
    set layout {}
    foreach device $::devices {
        lassign $device class path drain gate source
        lappend layout $class $path [dict get $places $drain] [dict get $places $gate] [dict get $places $source]
    }
    return [list $columns $layout]
}

# worst case of every class and pair, as {volts path time record}
# A data line is read as a list, and only the columns in use are checked.
proc scan_data {path from} {
    global worst number_pattern
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set record 0
    set rows 0
    set kept 0
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} width] || ![regexp $number_pattern [lindex $line 0]]} {
            if {$record && !$rows} { fail "record $record of $path is empty" }
            set header [regexp -all -inline {\S+} $line]
            lassign [columns $header] columns layout
            incr record
            set rows 0
            continue
        }
        if {!$record} { fail "$path has no header" }
        if {$width != [llength $header]} { fail "$path:$number: $width fields, not [llength $header]" }
        set values {}
        foreach index $columns {
            set value [lindex $line $index]
            if {![regexp $number_pattern $value]} { fail "$path:$number: bad number '$value'" }
            lappend values $value
        }
        lappend values 0
        incr rows
        set time [lindex $values 0]
        if {$time < $from} continue
        incr kept
        foreach {class device drain gate source} $layout {
            set vd [lindex $values $drain]
            set vg [lindex $values $gate]
            set vs [lindex $values $source]
            foreach pair {vgs vgd vds} volts [list [expr {abs($vg - $vs)}] \
                    [expr {abs($vg - $vd)}] [expr {abs($vd - $vs)}]] {
                if {![info exists worst($class,$pair)] || $volts > [lindex $worst($class,$pair) 0]} {
                    set worst($class,$pair) [list $volts $device $time $record]
                }
            }
        }
    }
    close $channel
    if {!$record} { fail "$path has no header" }
    if {!$rows} { fail "record $record of $path is empty" }
    if {!$kept} { fail "$path has no samples after $from s" }
    return $record
}

proc time_text {seconds} {
    if {abs($seconds) < 1e-6} { return "[format %.4g [expr {$seconds * 1e9}]] ns" }
    return "[format %.4g [expr {$seconds * 1e6}]] us"
}

# run
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set folder $env(SIGNOFF_DIR)
set globals {}
set devices {}
parse [read_cards [file join $folder run.sp] 1]
flatten "" "" {} 0
if {$devices eq ""} { fail "no kit MOS devices in the netlist" }
set options [read_options [file join $folder stress.opt]]
set records [scan_data [file join $folder stress.dat] [dict get $options from]]

# report
set figures {}
foreach class {lv hv} {
    if {![info exists worst($class,vgs)]} {
        if {$class in [dict get $options worst]} { fail "no $class devices" }
        puts "# no $class devices"
        continue
    }
    set class_worst 0
    foreach pair {vgs vgd vds} {
        lassign $worst($class,$pair) volts path time record
        set where [expr {$records > 1 ? " in record $record" : ""}]
        puts [format "# %s_%s worst %s at %s%s: %.4f V" $class $pair $path [time_text $time] $where $volts]
        lappend figures [format "%s_%s_max_v = %.4f" $class $pair $volts]
        set class_worst [expr {max($class_worst, $volts)}]
    }
    if {$class in [dict get $options worst]} {
        lappend figures [format "%s_max_v = %.4f" $class $class_worst]
    }
}
puts [join $figures \n]
