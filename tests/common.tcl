# Shared by the tests of the benches' posts

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {$condition} { incr passed } else { incr failed; puts "FAIL $name" }
}

# runs a post on a folder: {exit status, figures as a dict, whole output}
proc run_post {script folder} {
    set status [catch {exec tclsh $script $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { return 0 }
    return [expr {abs($value - $expected) <= $tolerance}]
}

# 1 where a script ends in an error
proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# what a script returns, or an empty string where it fails
proc value {script} {
    if {[catch {uplevel 1 $script} result]} { return "" }
    return $result
}

proc close_to {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc scratch_folder {name} {
    global env
    set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ${name}_test_[pid]]
    file delete -force $base
    file mkdir $base
    return $base
}

proc finish {name base} {
    global passed failed
    file delete -force $base
    puts "$name: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
