#!/usr/bin/env tclsh
# usage: tclsh tests/post_test.tcl
# the benches' measurements on waveforms with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts post.tcl]

set passed 0
set failed 0
set missed {}
set known_misses {}
set misses_file [file join $root tests known_misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known_misses [lindex $line 0]
        }
    }
    close $channel
}

proc outcome {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        return
    }
    if {$name in $known_misses} {
        lappend missed $name
        puts "listed miss: $name ($detail)"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        outcome $name 0 "error: $value"
    } else {
        outcome $name [expr {abs($value - $expected) <= $tolerance}] "got $value, want $expected +- $tolerance"
    }
}

proc refuses {name script pattern} {
    if {[catch {uplevel 1 $script} value]} {
        outcome $name [string match $pattern $value] "error '$value' does not match '$pattern'"
    } else {
        outcome $name 0 "gave $value where it must fail"
    }
}

# a converter-like record: phi1 at frequency f, vout, vref and vctrl given as
# expressions of the time t and the phase p (0 to 1 within a period)
proc record {duration frequency expressions {points 40}} {
    set step [expr {1.0 / $frequency / $points}]
    set count [expr {int(round($duration / $step))}]
    set data [dict create time {}]
    foreach {name expression} $expressions {
        dict set data $name {}
    }
    dict set data v(xdut.phi1) {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set p [expr {fmod($t * $frequency, 1.0)}]
        dict lappend data time $t
        dict lappend data v(xdut.phi1) [expr {$p > 0.02 && $p < 0.48 ? 1.2 : 0.0}]
        foreach {name expression} $expressions {
            dict lappend data $name [expr $expression]
        }
    }
    return $data
}

proc triangle {p} {
    return [expr {$p < 0.5 ? 4.0 * $p - 1.0 : 3.0 - 4.0 * $p}]
}

# regulation error, both signs, and the settling guard
set high [record 20e-6 1e6 {v(vout) {0.52 + 0.01 * [triangle $p]} v(vref) 0.5 v(xdut.vctrl) 0.6}]
near error_above {post::error_mv $high} 20.0 0.1
set low [record 20e-6 1e6 {v(vout) {0.485 + 0.01 * [triangle $p]} v(vref) 0.5 v(xdut.vctrl) 0.6}]
near error_below {post::error_mv $low} 15.0 0.1
set skewed [record 20e-6 1e6 {v(vout) {0.5 + ($p < 0.2625 ? 0.04 : 0.0)} v(vref) 0.5 v(xdut.vctrl) 0.6}]
near error_period_average {post::error_mv $skewed} 10.5 0.3
set drifting [record 20e-6 1e6 {v(vout) {0.5 + 2e3 * $t} v(vref) 0.5 v(xdut.vctrl) 0.6}]
refuses error_unsettled_vout {post::error_mv $drifting} "*not settled*"
set creeping [record 20e-6 1e6 {v(vout) 0.5 v(vref) 0.5 v(xdut.vctrl) {0.6 + 500 * $t}}]
refuses error_drifting_vctrl {post::error_mv $creeping} "*vctrl still drifts*"
set short [record 3e-6 1e6 {v(vout) 0.5 v(vref) 0.5 v(xdut.vctrl) 0.6}]
refuses error_too_few_periods {post::error_mv $short} "*clock edges*"
set stopped [record 20e-6 1e6 {v(vout) 0.5 v(vref) 0.5 v(xdut.vctrl) 0.6}]
dict set stopped v(xdut.phi1) [lrepeat [llength [dict get $stopped time]] 0.0]
refuses error_clock_stopped {post::error_mv $stopped} "*does not switch*"

# ripple
near ripple_triangle {post::ripple_mv $high} 20.0 0.2
set spike [record 20e-6 1e6 {v(vout) {0.5 + ($p > 0.70 && $p < 0.73 ? -0.03 : 0.0)} v(vref) 0.5 v(xdut.vctrl) 0.6}]
near ripple_narrow_dip {post::ripple_mv $spike} 30.0 0.5

# efficiency split: 25 uW out, 30 + 1.2 + 0.6 uW in, plates move 0.5 V with a sine current
set plate_current 20e-6
set powered [record 20e-6 1e6 [list \
    v(vout) 0.5 v(vref) 0.5 v(xdut.vctrl) 0.6 \
    v(vin) 1.2 i(v_pin_vin) 25e-6 v(vdrv) 1.2 i(v_pin_vdrv) 1e-6 v(vctl) 1.2 i(v_pin_vctl) 0.5e-6 \
    i(v_load_probe) 50e-6 \
    v(xdut.cb_a) {$p < 0.5 ? 0.5 : 0.0} v(xdut.cb_b) {$p < 0.5 ? 0.0 : 0.5} \
    i_bottom_a "$plate_current * sin(6.283185307 * \$p)" \
    i_bottom_b "$plate_current * sin(6.283185307 * \$p)"] 200]
set split [post::efficiency $powered]
set plate_uw [expr {1e6 * 2 * 0.5 * 0.5 * 2 * $plate_current / 3.141592654}]
near efficiency_pct {dict get $split efficiency_pct} [expr {100 * 25.0 / 31.8}] 0.1
near efficiency_gate_drive {dict get $split gate_drive_uw} 1.2 0.01
near efficiency_quiescent {dict get $split quiescent_uw} 0.6 0.01
near efficiency_bottom_plate {dict get $split bottom_plate_uw} $plate_uw [expr {0.02 * $plate_uw}]
near efficiency_conduction {dict get $split conduction_uw} [expr {30.0 - 25.0 - $plate_uw}] 0.05
set reversed $powered
dict set reversed i(v_load_probe) [lrepeat [llength [dict get $powered time]] -50e-6]
refuses efficiency_reversed_load {post::efficiency $reversed} "*no power*"

# quiescent current, ring running: 0.3 + 0.1 + 0.2 uA, the vdrv part pulsed once a period
set expressions {
    v(vout) {0.6 + 0.002 * [triangle $p]}
    i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) {0.1e-6 * (1 - cos(6.283185307 * $p))} i(v_pin_vctl) 0.2e-6
}
set idle [record 40e-6 1e5 $expressions 200]
near quiescent_running {dict get [post::quiescent $idle] input_ua} 0.6 0.001
near quiescent_running_note {string match "the ring ran*" [dict get [post::quiescent $idle] note]} 1 0
set charging [record 40e-6 1e5 {v(vout) {0.5 + 200 * $t} i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6 i(v_pin_vctl) 0.2e-6}]
refuses quiescent_vout_moves {post::quiescent $charging} "*vout moves*"

# ring stalled with phi1 high after its first edge: a start transient, then dc
proc stalled {duration expressions} {
    set data [dict create time {}]
    foreach {name expression} $expressions {
        dict set data $name {}
    }
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * $duration / 1000}]
        dict lappend data time $t
        foreach {name expression} $expressions {
            dict lappend data $name [expr $expression]
        }
    }
    return $data
}
set expressions {
    v(xdut.phi1) {$t > 5e-9 ? 1.2 : 0.0}
    v(vout) {0.5 + 0.5e-3 * $t / 1e-6}
    i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6 i(v_pin_vctl) {0.2e-6 + 1e-6 * exp(-$t / 0.2e-6)}
}
set quiet [stalled 10e-6 $expressions]
near quiescent_stalled {dict get [post::quiescent $quiet] input_ua} 0.6 0.001
near quiescent_stalled_drift {dict get [post::quiescent $quiet] vout_drift_mv_per_us} 0.5 0.001
near quiescent_stalled_note {string match "the ring stalled*phi1 at 1.20 V*" [dict get [post::quiescent $quiet] note]} 1 0
set expressions {
    v(xdut.phi1) 0.0
    v(vout) {0.5 - 0.2e-3 * $t / 1e-6}
    i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6 i(v_pin_vctl) 0.2e-6
}
near quiescent_never_switched {dict get [post::quiescent [stalled 10e-6 $expressions]] vout_drift_mv_per_us} -0.2 0.001
set expressions {
    v(xdut.phi1) {$t > 5e-9 ? 1.2 : 0.0}
    v(vout) 0.5
    i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6 i(v_pin_vctl) {0.2e-6 + 0.2e-6 * exp(-$t / 5e-6)}
}
refuses quiescent_still_settling {post::quiescent [stalled 10e-6 $expressions]} "*still moves*"
set expressions {
    v(xdut.phi1) {$t > 5e-9 && $t < 8e-6 ? 1.2 : 0.0}
    v(vout) 0.5
    i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6 i(v_pin_vctl) 0.2e-6
}
refuses quiescent_edge_in_window {post::quiescent [stalled 10e-6 $expressions]} "*edge at 7.99* us, inside the quiet window*"
set expressions {v(xdut.phi1) 1.2 v(vout) 0.5 i(v_pin_vin) 0.3e-6 i(v_pin_vdrv) 0.1e-6}
refuses quiescent_missing_pin {post::quiescent [stalled 10e-6 $expressions]} "*no vector i(v_pin_vctl)*"
refuses quiescent_garbled {post::quiescent [wave::read [file join $root tests cases wave_quiescent_nan.txt]]} "*has '-nan' for i(v_pin_vdrv)*"

# load step at 12 us: 70 mV dip recovering with 2 us time constant
set expressions {
    v(vref) 0.5 v(xdut.vctrl) 0.6
    v(load_control) {$t < 12e-6 ? 10 : ($t < 13e-6 ? 10 + 90 * ($t - 12e-6) / 1e-6 : 100)}
    v(vout) {$t < 12e-6 ? 0.5 : 0.5 - 0.07 * exp(-($t - 12e-6) / 2e-6)}
}
set stepped [record 30e-6 2e6 $expressions 100]
set figures [post::step $stepped 0.025]
near step_droop {dict get $figures droop_mv} 70.0 0.5
# the period starting 1.5 us after the step still averages 28 mV low, the next one 17 mV
near step_recovery {dict get $figures recovery_us} 2.0 0.3
set expressions {
    v(vref) 0.5 v(xdut.vctrl) 0.6
    v(load_control) {$t < 12e-6 ? 10 : 100}
    v(vout) {$t < 12e-6 ? 0.5 : ($t < 14e-6 ? 0.47 : ($t < 16e-6 ? 0.41 : 0.5))}
}
near step_deeper_later {dict get [post::step [record 30e-6 2e6 $expressions 100] 0.025] droop_mv} 90.0 0.5
set expressions {
    v(vref) 0.5 v(xdut.vctrl) 0.6
    v(load_control) {$t < 12e-6 ? 10 : 100}
    v(vout) {$t < 12e-6 ? 0.5 : ($t < 14e-6 ? 0.41 : ($t < 16e-6 ? 0.47 : 0.5))}
}
near step_deeper_first {dict get [post::step [record 30e-6 2e6 $expressions 100] 0.025] droop_mv} 90.0 0.5
near step_late_recovery {dict get [post::step [record 30e-6 2e6 $expressions 100] 0.025] recovery_us} 4.0 0.3

# step up at 12.2 us, 40 % into a period, and down at 22.2 us: a 70 mV dip recovering with
# 2 us, then a 50 mV rise decaying with 3 us
set expressions {
    v(vref) 0.5 v(xdut.vctrl) 0.6
    v(load_control) {$t < 12.2e-6 ? 10 : ($t < 13.2e-6 ? 10 + 90 * ($t - 12.2e-6) / 1e-6 : ($t < 22.2e-6 ? 100 : ($t < 23.2e-6 ? 100 - 90 * ($t - 22.2e-6) / 1e-6 : 10)))}
    v(vout) {$t < 12.2e-6 ? 0.5 : ($t < 22.2e-6 ? 0.5 - 0.07 * exp(-($t - 12.2e-6) / 2e-6) : 0.5 + 0.05 * exp(-($t - 22.2e-6) / 3e-6))}
}
set both [post::step [record 40e-6 2e6 $expressions 100] 0.025]
near step_both_droop {dict get $both droop_mv} 70.0 0.5
near step_both_recovery {dict get $both recovery_us} 2.3 0.3
near step_both_rise {dict get $both rise_mv} 50.0 0.5
near step_both_down_recovery {dict get $both down_recovery_us} 2.3 0.3
near step_both_phase {dict get $both phase_pct} 40.0 1.0
near step_up_only_has_no_rise {dict exists $figures rise_mv} 0 0

# start-up: supply from 1 us, vout rising with a 5 us time constant after 2 us
set expressions {
    v(vref) 0.5
    v(supply) {$t < 1e-6 ? 0.0 : ($t < 11e-6 ? 1.2 * ($t - 1e-6) / 10e-6 : 1.2)}
    v(vout) {$t < 2e-6 ? 0.0 : 0.5 * (1 - exp(-($t - 2e-6) / 5e-6))}
}
set rising [record 60e-6 1e6 $expressions]
near startup_settle {post::startup_us $rising} [expr {1.0 + 5.0 * log(1 / 0.03)}] 0.6
set expressions {
    v(vref) 0.5
    v(supply) {$t < 1e-6 ? 0.0 : 1.2}
    v(vout) {0.3}
}
refuses startup_never {post::startup_us [record 60e-6 1e6 $expressions]} "*not within 3 %*"

# restart: en rises at 2 us; vout loses 5 mV on 420 pF while 1 uA flows, so 0.1 pC beyond the
# load, then falls to 105 mV low in 1 us and settles with a 3 us time constant
set expressions {
    v(vref) 0.5
    v(en_control) {$t < 2e-6 ? 0.0 : 1.0}
    i(v_load_probe) {$t < 2e-6 ? 1e-6 : 50e-6}
    v(vout) {$t < 2e-6 ? 0.5 - 2.5e3 * $t : ($t < 3e-6 ? 0.495 - 1e5 * ($t - 2e-6) : 0.5 - 0.105 * exp(-($t - 3e-6) / 3e-6))}
}
set restarted [post::restart [record 40e-6 1e6 $expressions] 420e-12]
near restart_leak {dict get $restarted leak_pc} 0.1 0.005
near restart_settle {dict get $restarted settle_us} [expr {1.0 + 3.0 * log(7.0)}] 0.6
set expressions {
    v(vref) 0.5
    v(en_control) {$t < 2e-6 ? 0.0 : 1.0}
    i(v_load_probe) {$t < 2e-6 ? 1e-6 : 50e-6}
    v(vout) {$t < 2e-6 ? 0.5 + 2.5e3 * $t : 0.505}
}
# the record's en edge starts after the sample at 1.975 us, so 1.975 us of the leak and the load count
near restart_charged_by_a_leak {dict get [post::restart [record 20e-6 1e6 $expressions] 420e-12] leak_pc} [expr {-1e12 * (420e-12 * 2.5e3 + 1e-6) * 1.975e-6}] 0.01
set expressions {
    v(vref) 0.5 v(en_control) 0.0 i(v_load_probe) 1e-6 v(vout) 0.5
}
refuses restart_en_never_rises {post::restart [record 20e-6 1e6 $expressions] 420e-12} "*en does not rise*"

# reference step of 10 mV at 20 us, second-order answer with 30 % overshoot
set expressions {
    v(vref) {$t < 20e-6 ? 0.5 : 0.51}
    v(ref_source) {$t < 20e-6 ? 0.5 : 0.51}
    v(xdut.vctrl) 0.6
    v(vout) {$t < 20e-6 ? 0.5 : 0.51 - 0.01 * exp(-($t - 20e-6) / 4.2e-6) * cos(6.283185307 * ($t - 20e-6) / 16e-6)}
}
set ringing [record 100e-6 2e6 $expressions]
set omega [expr {6.283185307 / 16e-6}]
set peak_time [expr {(3.141592654 - atan(1.0 / ($omega * 4.2e-6))) / $omega}]
set expected [expr {-100 * exp(-$peak_time / 4.2e-6) * cos($omega * $peak_time)}]
near stability_overshoot {post::overshoot_pct $ringing} $expected 1.0
set expressions {
    v(vref) {$t < 20e-6 ? 0.5 : 0.51}
    v(ref_source) {$t < 20e-6 ? 0.5 : 0.51}
    v(xdut.vctrl) 0.6
    v(vout) {$t < 20e-6 ? 0.5 : 0.51 - 0.01 * exp(-($t - 20e-6) / 3e-6)}
}
near stability_no_overshoot {post::overshoot_pct [record 100e-6 2e6 $expressions]} 0.0 0.01
set expressions {v(vref) 0.5 v(ref_source) 0.5 v(xdut.vctrl) 0.6 v(vout) 0.5}
refuses stability_no_step {post::overshoot_pct [record 100e-6 2e6 $expressions]} "*does not step*"

# the vref pin kicked 8 mV high from 1 to 2 us: the step is still the one at 20 us
set expressions {
    v(vref) {$t < 1e-6 ? 0.5 : ($t < 2e-6 ? 0.508 : ($t < 20e-6 ? 0.5 : 0.51))}
    v(ref_source) {$t < 20e-6 ? 0.5 : 0.51}
    v(xdut.vctrl) 0.6
    v(vout) {$t < 20e-6 ? 0.5 : 0.51 - 0.01 * exp(-($t - 20e-6) / 4.2e-6) * cos(6.283185307 * ($t - 20e-6) / 16e-6)}
}
near stability_pin_kicked {post::overshoot_pct [record 100e-6 2e6 $expressions]} $expected 1.0
set expressions {v(vref) {$t < 20e-6 ? 0.5 : 0.51} v(xdut.vctrl) 0.6 v(vout) 0.5}
refuses stability_no_source {post::overshoot_pct [record 100e-6 2e6 $expressions]} "*ref_source*"

# bias start: three cases settle after their events at 2, 4 and 6 us, in both orders
proc bias_record {settle_fast settle_slow settle_enable} {
    set data [dict create time {}]
    foreach case {fast slow enable} {
        dict set data i(v_probe_$case) {}
        dict set data v(event_$case) {}
    }
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 10e-9}]
        dict lappend data time $t
        foreach case {fast slow enable} event {1e-6 5e-6 10e-6} settle [list $settle_fast $settle_slow $settle_enable] {
            dict lappend data v(event_$case) [expr {$t < $event ? 0.0 : 1.2}]
            if {$settle eq "ramp"} {
                dict lappend data i(v_probe_$case) [expr {$t < $event ? 0.0 : 1e-9 + 1e-4 * ($t - $event)}]
            } else {
                dict lappend data i(v_probe_$case) [expr {$t < $event + $settle ? 1e-9 : 3e-9}]
            }
        }
    }
    return $data
}
near bias_worst_last {post::bias_settle_us [bias_record 2e-6 4e-6 6e-6]} 6.0 0.05
near bias_worst_first {post::bias_settle_us [bias_record 6e-6 4e-6 2e-6]} 6.0 0.05
refuses bias_never {post::bias_settle_us [bias_record 2e-6 4e-6 ramp]} "*never settles*"
set dead [bias_record 2e-6 4e-6 6e-6]
dict set dead i(v_probe_slow) [lrepeat [llength [dict get $dead time]] 0.0]
refuses bias_dead {post::bias_settle_us $dead} "*no current*"

# files: a good one, a garbled one, a missing one, a missing column
near file_reads {llength [dict get [wave::read [file join $root tests cases wave_good.txt]] v(vout)]} 4 0
refuses file_garbled {wave::read [file join $root tests cases wave_garbled.txt]} "*has 'nan*"
refuses file_short_row {wave::read [file join $root tests cases wave_short_row.txt]} "*fields*"
refuses file_missing {wave::read [file join $root tests cases no_such_file.txt]} "*cannot read*"
refuses file_no_vector {post::error_mv [wave::read [file join $root tests cases wave_good.txt]]} "*no vector*"
# the enable bench takes the regulation error: it reaches the same reader, not an unknown-bench error
refuses main_enable_is_error {post::main [list enable [file join $root tests cases wave_good.txt]]} "*no vector*"
refuses main_unknown_bench {post::main [list nobench [file join $root tests cases wave_good.txt]]} "*no bench called*"

# edges: rising and falling are not swapped
set t {0 1 2 3 4}
set v {0 1 0 1 0}
near crossings_rising {lindex [wave::crossings $t $v 0.5 1] 0} 0.5 1e-9
near crossings_falling {lindex [wave::crossings $t $v 0.5 -1] 0} 1.5 1e-9

if {[llength $missed]} {
    puts "listed misses: [llength $missed] ([join $missed {, }])"
}
puts "post: $passed passed, $failed failed"
exit [expr {$failed > 0}]
