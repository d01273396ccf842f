#!/usr/bin/env tclsh
# Tests of layout/reduce.tcl on small netlists with known answers

source [file join [file dirname [info script]] common.tcl]
set script [file join $root layout reduce.tcl]
source $script

proc devices {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> name d g s b model rest]} {
            set parameters [dict create]
            foreach word $rest {
                lassign [split $word =] key value
                dict set parameters $key $value
            }
            dict set result $name [list $d $g $s $b $model $parameters]
        }
    }
    return $result
}

proc parameter {devices name key} {
    if {![dict exists $devices $name]} { return "" }
    set parameters [lindex [dict get $devices $name] 5]
    if {![dict exists $parameters $key]} { return "" }
    return [dict get $parameters $key]
}

# three fingers of one device, the middle one turned round, with unequal
# junctions; a fourth with another length; a resistor and a capacitor
set netlist {* test
.subckt cell a b c vss
X0 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.2u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=5u l=0.2u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.2u pre_layout=0
X3 a b c vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.3u pre_layout=0
X4 a c vss rppd l=20u w=0.5u b=0
C0 a vss 1.5f
.ends
}
set reduced [reduce $netlist]
set found [devices $reduced]
check "three fingers become one" [expr {[parameter $found X0 m] eq "3"}]
check "the longer device stays apart" [expr {[parameter $found X3 m] eq "1"}]
check "no finger left over" [expr {![dict exists $found X1] && ![dict exists $found X2]}]
# node a: drains of X0 and X2 (1p each) and the source of X1 (7p), over 3;
# node c: sources of X0 and X2 (3p, 4u each) and the drain of X1 (5p, 6u)
lassign [dict get $found X0] d g s
set area_a [parameter $found X0 [expr {$d eq "a" ? "ad" : "as"}]]
set area_c [parameter $found X0 [expr {$d eq "a" ? "as" : "ad"}]]
set perimeter_c [parameter $found X0 [expr {$d eq "a" ? "ps" : "pd"}]]
check "junction area at a" [expr {$area_a ne "" && abs($area_a - 3e-12) < 1e-18}]
check "junction area at c" [expr {$area_c ne "" && abs($area_c - 11e-12 / 3) < 1e-18}]
check "perimeter at c" [expr {$perimeter_c ne "" && abs($perimeter_c - 14e-6 / 3) < 1e-12}]
check "gate and model kept" [expr {$g eq "b" && [lindex [dict get $found X0] 4] eq "sg13_lv_nmos"}]
check "resistor copied" [expr {[string first "X4 a c vss rppd l=20u w=0.5u b=0" $reduced] >= 0}]
check "capacitor copied" [expr {[string first "C0 a vss 1.5f" $reduced] >= 0}]

# an existing m counts as that many fingers
set reduced [reduce ".subckt cell a b c vss
X0 a b c vss sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.45u m=2
X1 a b c vss sg13_hv_pmos ad=4p pd=1u as=1p ps=1u w=2u l=0.45u
.ends"]
set found [devices $reduced]
check "m counts" [expr {[parameter $found X0 m] eq "3"}]
check "m weights the average" [expr {abs([parameter $found X0 ad] - 2e-12) < 1e-18 || abs([parameter $found X0 as] - 2e-12) < 1e-18}]

# continuation lines
set found [devices [reduce ".subckt cell a b c vss
X0 a b c vss sg13_lv_nmos w=1u
+ l=0.13u
X1 a b c vss sg13_lv_nmos w=1u l=0.13u
.ends"]]
check "continuation joined" [expr {[parameter $found X0 m] eq "2"}]

# garbled or cut input fails
check "garbled parameter fails" [expr {[catch {reduce ".subckt cell a b c vss\nX0 a b c vss sg13_lv_nmos w=1u l\n.ends"}]}]
check "bad number fails" [expr {[catch {reduce ".subckt cell a b c vss\nX0 a b c vss sg13_lv_nmos ad=1x w=1u\n.ends"}]}]
check "missing .ends fails" [expr {[catch {reduce ".subckt cell a b c vss\nX0 a b c vss sg13_lv_nmos w=1u l=0.13u"}]}]
set base [scratch_folder reduce]
check "missing file fails" [expr {[catch {exec tclsh $script [file join $base none.spice] [file join $base out.spice]}]}]
finish reduce_test $base
