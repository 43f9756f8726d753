#!/usr/bin/env tclsh
# usage: tclsh tests/stress_test.tcl
# the stress bench's listing reader and worst-case pick

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stress.tcl]

set passed 0
set failed 0

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        set value "error: $value"
    }
    if {[string match $expected $value]} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $name (got '$value', want '$expected')"
    }
}

set devices [stress::devices [stress::slurp [file join $root tests cases expanded_inverters.txt]]]
check devices_count {llength $devices} 4
check devices_terminals {lindex $devices 1} {n.xdut.x1.xm_p.nsg13_lv_pmos xdut.m a vdd vdd}
check devices_none {stress::devices "no transistors here"} "error: *no sg13_lv transistor*"

set control [stress::control $devices]
check control_gate_source {regexp {let stress_0_gs = vecmax\(abs\(v\(a\) - 0\)\)} $control} 1
check control_drain_source {regexp {let stress_3_ds = vecmax\(abs\(v\(y\) - v\(vdd\)\)\)} $control} 1
check control_saves_nodes {regexp {save v\(xdut.m\) v\(a\) v\(vdd\) v\(y\)} $control} 1

proc printed {values} {
    set lines {}
    set index 0
    foreach {gs gd ds} $values {
        lappend lines "stress_${index}_gs = $gs" "stress_${index}_gd = $gd" "stress_${index}_ds = $ds"
        incr index
    }
    return [join $lines \n]
}
check worst_late {stress::worst $devices [printed {1.2 1.1 1.2  1.2 1.2 1.2  1.2 1.2 1.2  1.2 1.2 1.71}]} {1.71 n.xdut.x2.xm_p.nsg13_lv_pmos ds}
check worst_early {stress::worst $devices [printed {1.2 1.71 1.2  1.2 1.2 1.2  1.2 1.2 1.2  1.2 1.2 1.2}]} {1.71 n.xdut.x1.xm_n.nsg13_lv_nmos gd}
check worst_missing {stress::worst $devices [printed {1.2 1.1 1.2  1.2 1.2 1.2  1.2 1.2 1.2}]} "error: *9 maxima for 4*"
check worst_garbled {stress::worst $devices "[printed {1.2 1.1 1.2  1.2 1.2 1.2  1.2 1.2 1.2}]\nstress_3_gs = nan\nstress_3_gd = 1\nstress_3_ds = 1"} "error: *cannot read*"
check worst_stray {stress::worst $devices "[printed {1.2 1.1 1.2  1.2 1.2 1.2  1.2 1.2 1.2  1.2 1.2 1.2}]\nsimulation interrupted"} "error: *cannot read*"

puts "stress: $passed passed, $failed failed"
exit [expr {$failed > 0}]
