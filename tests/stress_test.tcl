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

check control_gate_bulk {regexp {let stress_1_gb = vecmax\(abs\(v\(a\) - v\(vdd\)\)\)} $control} 1
check control_source_bulk {regexp {let stress_2_sb = vecmax\(abs\(0 - 0\)\)} $control} 1
check control_drain_bulk {regexp {let stress_3_db = vecmax\(abs\(v\(y\) - v\(vdd\)\)\)} $control} 1

# six maxima a device, in the order gs gd gb ds db sb
proc printed {values} {
    set lines {}
    set index 0
    foreach {gs gd gb ds db sb} $values {
        foreach kind {gs gd gb ds db sb} {
            lappend lines "stress_${index}_$kind = [set $kind]"
        }
        incr index
    }
    return [join $lines \n]
}
set flat {1.2 1.1 1.2 1.2 1.0 0.0}
check worst_late {stress::worst $devices [printed [concat $flat $flat $flat {1.2 1.2 1.2 1.71 1.2 1.2}]]} {1.71 n.xdut.x2.xm_p.nsg13_lv_pmos ds}
check worst_early {stress::worst $devices [printed [concat {1.2 1.71 1.2 1.2 1.2 1.2} $flat $flat $flat]]} {1.71 n.xdut.x1.xm_n.nsg13_lv_nmos gd}
check worst_bulk {stress::worst $devices [printed [concat $flat {1.2 1.2 1.64 1.2 1.2 1.2} $flat $flat]]} {1.64 n.xdut.x1.xm_p.nsg13_lv_pmos gb}
check worst_bulk_first {stress::worst $devices [printed [concat $flat $flat {1.2 1.2 1.2 1.2 1.62 1.2} {1.2 1.2 1.2 1.2 1.2 1.61}]]} {1.62 n.xdut.x2.xm_n.nsg13_lv_nmos db}
check worst_bulk_last {stress::worst $devices [printed [concat $flat $flat {1.2 1.2 1.2 1.2 1.61 1.2} {1.2 1.2 1.2 1.2 1.2 1.62}]]} {1.62 n.xdut.x2.xm_p.nsg13_lv_pmos sb}
check worst_missing {stress::worst $devices [printed [concat $flat $flat $flat]]} "error: *18 maxima for 4*"
check worst_garbled {stress::worst $devices "[printed [concat $flat $flat $flat {1.2 1.2 1.2 1.2 1.2}]]\nstress_3_sb = nan"} "error: *cannot read*"
check worst_stray {stress::worst $devices "[printed [concat $flat $flat $flat $flat]]\nsimulation interrupted"} "error: *cannot read*"

puts "stress: $passed passed, $failed failed"
exit [expr {$failed > 0}]
