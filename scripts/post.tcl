#!/usr/bin/env tclsh
# usage: tclsh scripts/post.tcl BENCH ?WAVEFILE?
# reads the bench's wrdata file (default $SIGNOFF_DIR/wave.txt) and prints its figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval post {
    variable window_periods 8
    variable step_window_periods 4
    variable settle_volts 1e-3
    variable quiet_fraction 0.02
    variable quiet_amperes 1e-9
}

proc post::signals {data names} {
    set result [list [wave::column $data time]]
    foreach name $names {
        lappend result [wave::column $data $name]
    }
    return $result
}

# the last whole periods of the run, refused unless vout and vctrl have settled
proc post::settled {data {until {}} {periods {}}} {
    variable window_periods
    variable settle_volts
    if {$periods eq ""} {
        set periods $window_periods
    }
    lassign [post::signals $data {v(vout) v(vref) v(xdut.phi1) v(xdut.vctrl)}] t vout vref phi vctrl
    if {$until eq ""} {
        set until [lindex $t end]
    }
    set edges [wave::edges $t $phi [lindex $t 0] $until]
    if {[llength $edges] < $periods + 1} {
        error "post: [llength $edges] clock edges before $until, need [expr {$periods + 1}]"
    }
    set edges [lrange $edges end-$periods end]
    set means [wave::period_means $t $vout $edges]
    set previous {}
    foreach period $means {
        set average [lindex $period 2]
        if {$previous ne "" && abs($average - $previous) > $settle_volts} {
            error [format "post: vout not settled, period averages step by %.2f mV" [expr {1e3 * ($average - $previous)}]]
        }
        set previous $average
    }
    set first [wave::mean $t $vctrl [lindex $edges 0] [lindex $edges 1]]
    set last [wave::mean $t $vctrl [lindex $edges end-1] [lindex $edges end]]
    if {abs($last - $first) > $settle_volts} {
        error [format "post: vctrl still drifts, %.2f mV over the window" [expr {1e3 * ($last - $first)}]]
    }
    set a [lindex $edges 0]
    set b [lindex $edges end]
    return [dict create start $a end $b \
        vout [wave::mean $t $vout $a $b] vref [wave::mean $t $vref $a $b] \
        frequency [expr {$periods / ($b - $a)}] \
        vpp [expr {[wave::extreme $t $vout $a $b max] - [wave::extreme $t $vout $a $b min]}]]
}

proc post::error_mv {data} {
    set window [post::settled $data]
    return [expr {1e3 * abs([dict get $window vout] - [dict get $window vref])}]
}

proc post::ripple_mv {data} {
    return [expr {1e3 * [dict get [post::settled $data] vpp]}]
}

# power at each pin over the settled window, and the losses it splits into
proc post::efficiency {data} {
    set window [post::settled $data]
    set a [dict get $window start]
    set b [dict get $window end]
    set t [wave::column $data time]
    set power {}
    foreach {name node probe} {vin v(vin) i(v_pin_vin) vdrv v(vdrv) i(v_pin_vdrv) vctl v(vctl) i(v_pin_vctl) vout v(vout) i(v_load_probe)} {
        set product {}
        foreach voltage [wave::column $data $node] current [wave::column $data $probe] {
            lappend product [expr {$voltage * $current}]
        }
        dict set power $name [wave::mean $t $product $a $b]
    }
    set input [expr {[dict get $power vin] + [dict get $power vdrv] + [dict get $power vctl]}]
    if {$input <= 0 || [dict get $power vout] <= 0} {
        error "post: no power flows (input $input W, output [dict get $power vout] W)"
    }

    # each bottom plate loses C dV^2 a cycle, that is half its moved charge times its swing
    set plate 0.0
    foreach plate_node {v(xdut.cb_a) v(xdut.cb_b)} plate_current {i_bottom_a i_bottom_b} {
        set voltage [wave::column $data $plate_node]
        set swing [expr {[wave::extreme $t $voltage $a $b max] - [wave::extreme $t $voltage $a $b min]}]
        set magnitude {}
        foreach current [wave::column $data $plate_current] {
            lappend magnitude [expr {abs($current)}]
        }
        set plate [expr {$plate + 0.5 * $swing * [wave::mean $t $magnitude $a $b]}]
    }
    return [dict create \
        efficiency_pct [expr {100.0 * [dict get $power vout] / $input}] \
        conduction_uw [expr {1e6 * ([dict get $power vin] - [dict get $power vout] - $plate)}] \
        bottom_plate_uw [expr {1e6 * $plate}] \
        gate_drive_uw [expr {1e6 * [dict get $power vdrv]}] \
        quiescent_uw [expr {1e6 * [dict get $power vctl]}]]
}

# no load: input current of all supply pins. a running ring is averaged over whole periods
# that start and end at one vout; a stalled one draws dc, which is averaged over the second
# half of the run and must agree between the two halves of that window
proc post::quiescent {data} {
    variable quiet_fraction
    variable quiet_amperes
    lassign [post::signals $data {v(vout) v(xdut.phi1) i(v_pin_vin) i(v_pin_vdrv) i(v_pin_vctl)}] t vout phi vin vdrv vctl
    set total {}
    foreach x $vin y $vdrv z $vctl {
        lappend total [expr {$x + $y + $z}]
    }
    set start [lindex $t 0]
    set end [lindex $t end]

    set high [wave::extreme $t $phi $start $end max]
    set low [wave::extreme $t $phi $start $end min]
    set rising {}
    set falling {}
    if {$high - $low >= 0.2} {
        set rising [wave::crossings $t $phi [expr {0.5 * ($high + $low)}] 1]
        set falling [wave::crossings $t $phi [expr {0.5 * ($high + $low)}] -1]
    }

    if {[llength $rising] >= 3} {
        set a [lindex $rising 1]
        set b [lindex $rising end]
        set drift [expr {[wave::at $t $vout $b] - [wave::at $t $vout $a]}]
        if {abs($drift) > 1e-3} {
            error [format "post: vout moves %.2f mV over the averaged periods" [expr {1e3 * $drift}]]
        }
        set note [format "the ring ran, %d whole periods from %.3f to %.3f us averaged" \
            [expr {[llength $rising] - 2}] [expr {1e6 * $a}] [expr {1e6 * $b}]]
        return [dict create input_ua [expr {1e6 * [wave::mean $t $total $a $b]}] note $note]
    }

    set a [expr {0.5 * ($start + $end)}]
    set middle [expr {0.5 * ($a + $end)}]
    foreach edge [concat $rising $falling] {
        if {$edge >= $a} {
            error [format "post: the clock has an edge at %.3f us, inside the quiet window but with too few periods to average" [expr {1e6 * $edge}]]
        }
    }
    set first [wave::mean $t $total $a $middle]
    set second [wave::mean $t $total $middle $end]
    if {abs($second - $first) > max($quiet_amperes, $quiet_fraction * abs($second))} {
        error [format "post: the input current still moves, %.2f nA then %.2f nA over the two halves of the window" \
            [expr {1e9 * $first}] [expr {1e9 * $second}]]
    }
    set note [format "the ring stalled over the window %.3f to %.3f us with phi1 at %.2f V; input current %.2f nA then %.2f nA over its halves" \
        [expr {1e6 * $a}] [expr {1e6 * $end}] [wave::at $t $phi $end] [expr {1e9 * $first}] [expr {1e9 * $second}]]
    set drift [expr {([wave::at $t $vout $end] - [wave::at $t $vout $a]) / ($end - $a)}]
    return [dict create input_ua [expr {1e6 * [wave::mean $t $total $a $end]}] \
        vout_drift_mv_per_us [expr {1e-3 * $drift}] note $note]
}

# time from start until the period averages up to the end stay within band of the reference
proc post::recovery {t vout vref phi start end band} {
    set means [wave::period_means $t $vout [wave::edges $t $phi $start $end]]
    set target [wave::mean $t $vref $start $end]
    if {abs([lindex [lindex $means end] 2] - $target) > $band} {
        puts [format "note: vout is not back within %.0f mV by %.2f us; the recovery is counted to there" [expr {1e3 * $band}] [expr {1e6 * $end}]]
        return [expr {$end - $start}]
    }
    return [expr {[wave::settled_at $means $target $band $start] - $start}]
}

# load step up, and down where the bench steps back: pre-step average less the lowest vout,
# the highest vout after the step down, the time to stay within band after each, and where
# in the clock period the step up began
proc post::step {data band} {
    variable step_window_periods
    lassign [post::signals $data {v(vout) v(vref) v(xdut.phi1) v(load_control)}] t vout vref phi load
    set end [lindex $t end]
    set low [wave::extreme $t $load [lindex $t 0] $end min]
    set high [wave::extreme $t $load [lindex $t 0] $end max]
    if {$high - $low < 1} {
        error "post: the load does not step"
    }
    set start [lindex [wave::crossings $t $load [expr {$low + 0.01 * ($high - $low)}] 1] 0]
    set down [lindex [wave::crossings $t $load [expr {$high - 0.01 * ($high - $low)}] -1] 0]
    set up_end [expr {$down eq "" ? $end : $down}]

    set before [post::settled $data $start $step_window_periods]
    set droop [expr {[dict get $before vout] - [wave::extreme $t $vout $start $up_end min]}]
    set previous [lrange [wave::edges $t $phi [lindex $t 0] $start] end-1 end]
    set phase [expr {($start - [lindex $previous 1]) / ([lindex $previous 1] - [lindex $previous 0])}]
    set result [dict create droop_mv [expr {1e3 * $droop}] \
        recovery_us [expr {1e6 * [post::recovery $t $vout $vref $phi $start $up_end $band]}] \
        phase_pct [expr {100.0 * $phase}]]

    if {$down ne ""} {
        set target [wave::mean $t $vref $down $end]
        dict set result rise_mv [expr {1e3 * ([wave::extreme $t $vout $down $end max] - $target)}]
        dict set result down_recovery_us [expr {1e6 * [post::recovery $t $vout $vref $phi $down $end $band]}]
    }
    return $result
}

# time from start until the period average stays within 3 % of setpoint
proc post::settle_us {t vout vref phi start} {
    set edges [wave::edges $t $phi $start [lindex $t end]]
    set means [wave::period_means $t $vout $edges]
    set target [wave::at $t $vref [lindex $t end]]
    set band [expr {0.03 * $target}]
    if {abs([lindex [lindex $means end] 2] - $target) > $band} {
        error "post: vout is not within 3 % of setpoint at the end of the run"
    }
    return [expr {1e6 * ([wave::settled_at $means $target $band $start] - $start)}]
}

# supply ramp from zero: time from the ramp start until the period average stays within 3 %
proc post::startup_us {data} {
    lassign [post::signals $data {v(vout) v(vref) v(xdut.phi1) v(supply)}] t vout vref phi supply
    set top [wave::extreme $t $supply [lindex $t 0] [lindex $t end] max]
    set start [lindex [wave::crossings $t $supply [expr {0.01 * $top}] 1] 0]
    if {$start eq ""} {
        error "post: the supply does not ramp"
    }
    return [post::settle_us $t $vout $vref $phi $start]
}

# restart over a charged output: the charge vout loses while en is low beyond what the load
# takes, counted on the nominal output capacitance, and the time after en rises until the
# period average stays within 3 %
proc post::restart {data capacitance} {
    lassign [post::signals $data {v(vout) v(vref) v(xdut.phi1) v(en_control) i(v_load_probe)}] t vout vref phi en load
    set lifted [lindex [wave::crossings $t $en 0.01 1] 0]
    set rise [lindex [wave::crossings $t $en 0.5 1] 0]
    if {$rise eq ""} {
        error "post: en does not rise"
    }
    set first [lindex $t 0]
    set lost [expr {$capacitance * ([wave::at $t $vout $first] - [wave::at $t $vout $lifted]) - [wave::integral $t $load $first $lifted]}]
    return [dict create leak_pc [expr {1e12 * $lost}] settle_us [post::settle_us $t $vout $vref $phi $rise]]
}

# reference step: overshoot of the period average past its final value. the step is found
# on the bench's source, since the vref pin behind its 10 kohm is kicked at every clock edge.
proc post::overshoot_pct {data} {
    variable window_periods
    lassign [post::signals $data {v(vout) v(ref_source) v(xdut.phi1)}] t vout source phi
    set low [wave::extreme $t $source [lindex $t 0] [lindex $t end] min]
    set high [wave::extreme $t $source [lindex $t 0] [lindex $t end] max]
    if {$high - $low < 2e-3} {
        error "post: the reference does not step"
    }
    set start [lindex [wave::crossings $t $source [expr {0.5 * ($low + $high)}] 1] 0]
    set before [dict get [post::settled $data $start] vout]
    set after [dict get [post::settled $data] vout]
    set edges [wave::edges $t $phi $start [lindex $t end]]
    set peak $before
    foreach period [wave::period_means $t $vout $edges] {
        if {[lindex $period 2] > $peak} {
            set peak [lindex $period 2]
        }
    }
    if {$after - $before < 2e-3} {
        error [format "post: vout moved %.2f mV for the reference step" [expr {1e3 * ($after - $before)}]]
    }
    return [expr {max(0.0, 100.0 * ($peak - $after) / ($after - $before))}]
}

# bias current: time after each event until it stays within 5 % of its final value
proc post::bias_settle_us {data} {
    set t [wave::column $data time]
    set worst 0.0
    foreach case {fast slow enable} {
        set current [wave::column $data i(v_probe_$case)]
        set trigger [wave::column $data v(event_$case)]
        set top [wave::extreme $t $trigger [lindex $t 0] [lindex $t end] max]
        set event [lindex [wave::crossings $t $trigger [expr {0.99 * $top}] 1] 0]
        if {$event eq ""} {
            error "post: no event on $case"
        }
        set end [lindex $t end]
        set final [wave::mean $t $current [expr {$end - 1e-6}] $end]
        if {$final <= 0} {
            error "post: the $case bias carries no current"
        }
        set earlier [wave::mean $t $current [expr {$end - 2e-6}] [expr {$end - 1e-6}]]
        if {abs($earlier - $final) > 0.01 * $final} {
            error "post: the $case bias never settles, it still moves at the end of the run"
        }
        set settle $event
        foreach ti $t value $current {
            if {$ti > $event && abs($value - $final) > 0.05 * $final} {
                set settle $ti
            }
        }
        set worst [expr {max($worst, $settle - $event)}]
    }
    return [expr {1e6 * $worst}]
}

proc post::main {argv} {
    lassign $argv bench path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "post: no wave file given and SIGNOFF_DIR unset"
        }
        set path [file join $::env(SIGNOFF_DIR) wave.txt]
    }
    set data [wave::read $path]
    switch -- $bench {
        convert - reg - enable {
            wave::report error_mv [post::error_mv $data]
        }
        ripple {
            wave::report vpp_mv [post::ripple_mv $data]
        }
        efficiency {
            dict for {name value} [post::efficiency $data] {
                wave::report $name $value
            }
        }
        quiescent {
            set figures [post::quiescent $data]
            puts "note: [dict get $figures note]"
            dict unset figures note
            dict for {name value} $figures {
                wave::report $name $value
            }
        }
        step {
            dict for {name value} [post::step $data 0.025] {
                wave::report $name $value
            }
        }
        startup {
            wave::report settle_us [post::startup_us $data]
        }
        restart {
            # 400 pf of c_out and the fixture's 20 pf, nominal: the cap corners move it by 10 %
            dict for {name value} [post::restart $data 420e-12] {
                wave::report $name $value
            }
        }
        stability {
            wave::report overshoot_pct [post::overshoot_pct $data]
        }
        bias_start {
            wave::report settle_us [post::bias_settle_us $data]
        }
        default {
            error "post: no bench called '$bench'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
