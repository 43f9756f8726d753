namespace eval wave {}

# plain decimal numbers only, so nan and inf from a failed run are refused
proc wave::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# wrdata output with wr_singlescale and wr_vecnames: a row of names, then numbers
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "wave: $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "wave: $path has no time column first"
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path row $row has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![wave::is_number $value]} {
                error "wave: $path row $row has '$value' for $name"
            }
            lappend columns($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "wave: $path row $row goes back in time"
        }
        set last $time
    }
    return [array get columns]
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no vector $name (have [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# linear interpolation of (t, v) at time x
proc wave::at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} {
        error "wave: time $x outside [lindex $t 0] .. [lindex $t end]"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} {set lo $mid} else {set hi $mid}
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]
    set v1 [lindex $v $hi]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

# times where v crosses level, rising (dir 1) or falling (dir -1)
proc wave::crossings {t v level dir} {
    set result {}
    set previous_t [lindex $t 0]
    set previous_v [lindex $v 0]
    foreach ti [lrange $t 1 end] vi [lrange $v 1 end] {
        set below_before [expr {$previous_v < $level}]
        set below_now [expr {$vi < $level}]
        if {($dir > 0 && $below_before && !$below_now) ||
            ($dir < 0 && !$below_before && $below_now)} {
            if {$vi == $previous_v} {
                lappend result $ti
            } else {
                lappend result [expr {$previous_t + ($level - $previous_v) * ($ti - $previous_t) / ($vi - $previous_v)}]
            }
        }
        set previous_t $ti
        set previous_v $vi
    }
    return $result
}

# trapezoidal integral of v from a to b
proc wave::integral {t v a b} {
    if {$b < $a} {
        error "wave: integral from $a to $b runs backwards"
    }
    set sum 0.0
    set inside 0
    set previous_t $a
    set previous_v [wave::at $t $v $a]
    foreach ti $t vi $v {
        if {$ti <= $a} continue
        if {$ti >= $b} break
        set sum [expr {$sum + 0.5 * ($vi + $previous_v) * ($ti - $previous_t)}]
        set previous_t $ti
        set previous_v $vi
    }
    set end_v [wave::at $t $v $b]
    return [expr {$sum + 0.5 * ($end_v + $previous_v) * ($b - $previous_t)}]
}

proc wave::mean {t v a b} {
    if {$b <= $a} {
        error "wave: empty window $a .. $b"
    }
    return [expr {[wave::integral $t $v $a $b] / ($b - $a)}]
}

# rising edges of a clock that lie inside [from, to]
proc wave::edges {t clock from to} {
    set high -1e99
    set low 1e99
    foreach value $clock {
        if {$value > $high} {set high $value}
        if {$value < $low} {set low $value}
    }
    if {$high - $low < 0.2} {
        error "wave: the clock does not switch (swing [expr {$high - $low}] V)"
    }
    set result {}
    foreach edge [wave::crossings $t $clock [expr {0.5 * ($high + $low)}] 1] {
        if {$edge >= $from && $edge <= $to} {
            lappend result $edge
        }
    }
    return $result
}

# one {start end average} triple for each whole period between edges
proc wave::period_means {t v edges} {
    if {[llength $edges] < 2} {
        error "wave: fewer than two clock edges, no whole period"
    }
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [list $a $b [wave::mean $t $v $a $b]]
    }
    return $result
}

proc wave::extreme {t v a b which} {
    set best [wave::at $t $v $a]
    foreach candidate [list [wave::at $t $v $b]] {
        if {($which eq "max" && $candidate > $best) || ($which eq "min" && $candidate < $best)} {
            set best $candidate
        }
    }
    foreach ti $t vi $v {
        if {$ti <= $a} continue
        if {$ti >= $b} break
        if {($which eq "max" && $vi > $best) || ($which eq "min" && $vi < $best)} {
            set best $vi
        }
    }
    return $best
}

# end of the last period average outside target +- band, or the start if none
proc wave::settled_at {means target band start} {
    set settle $start
    foreach period $means {
        lassign $period a b average
        if {abs($average - $target) > $band} {
            set settle $b
        }
    }
    return $settle
}

# figures are printed the way signoff reads them
proc wave::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
