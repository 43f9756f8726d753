#!/usr/bin/env tclsh
# usage: tclsh scripts/stress.tcl BODY
# a signoff command bench: runs the converter of BODY twice, once to list every
# transistor of the expanded netlist, then to find the largest voltage on any
# of its six terminal pairs

source [file join [file dirname [info script]] wave.tcl]

namespace eval stress {
    variable pairs {gs gd gb ds db sb}
}

proc stress::slurp {path} {
    if {![file readable $path]} {
        error "stress: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc stress::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# transistors of an ngspice 'listing e' as {name drain gate source bulk}
proc stress::devices {listing} {
    set result {}
    foreach line [split $listing \n] {
        if {[regexp {^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_lv_[np]mos} $line -> name drain gate source bulk]} {
            lappend result [list $name $drain $gate $source $bulk]
        }
    }
    if {![llength $result]} {
        error "stress: the listing holds no sg13_lv transistor"
    }
    return $result
}

proc stress::voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# control lines that leave one line 'index kind volts' for each terminal pair
proc stress::control {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 1 4] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    set lines [list ".control" "set wr_singlescale" "save [join [lmap node [dict keys $nodes] {stress::voltage $node}] { }]" "run" "rusage tranpoints trantime"]
    set index 0
    foreach device $devices {
        lassign $device name drain gate source bulk
        foreach {kind a b} [list gs $gate $source gd $gate $drain gb $gate $bulk ds $drain $source db $drain $bulk sb $source $bulk] {
            lappend lines "let stress_${index}_$kind = vecmax(abs([stress::voltage $a] - [stress::voltage $b]))"
        }
        incr index
    }
    set names {}
    for {set i 0} {$i < $index} {incr i} {
        foreach kind $stress::pairs {
            lappend names stress_${i}_$kind
        }
    }
    foreach group [stress::chunks $names 50] {
        lappend lines "print [join $group { }] >> stress.txt"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc stress::chunks {items size} {
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i $size} {
        lappend result [lrange $items $i [expr {$i + $size - 1}]]
    }
    return $result
}

# the worst pair over all transistors, from the printed maxima
proc stress::worst {devices printed} {
    set found 0
    set best {0 {} {}}
    foreach line [split $printed \n] {
        if {![regexp {^\s*stress_(\d+)_(gs|gd|gb|ds|db|sb)\s*=\s*(\S+)\s*$} $line -> index kind value]} {
            if {[string trim $line] ne ""} {
                error "stress: cannot read '$line'"
            }
            continue
        }
        if {![wave::is_number $value] || $index >= [llength $devices]} {
            error "stress: cannot read '$line'"
        }
        incr found
        if {$value > [lindex $best 0]} {
            set best [list $value [lindex [lindex $devices $index] 0] $kind]
        }
    }
    if {$found != [llength $stress::pairs] * [llength $devices]} {
        error "stress: $found maxima for [llength $devices] transistors"
    }
    return $best
}

proc stress::main {body_path} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "stress: $name is not set"
        }
    }
    set root [pwd]
    set body [stress::slurp [file join $root $body_path]]
    set parameters ""
    foreach {variable parameter} {SIGNOFF_HIGH_RANGE high_range SIGNOFF_VDD vdd} {
        if {[info exists ::env($variable)]} {
            append parameters ".param $parameter=$::env($variable)\n"
        }
    }
    set circuit [join [list "* stress" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice labile_tile.sp]" $body $parameters] \n]
    cd $::env(SIGNOFF_DIR)
    set circuit [string map [list benches/ [file join $root benches]/] $circuit]

    stress::spit list.sp "$circuit\n.control\nlisting e > expanded.txt\nquit 0\n.endc\n.end\n"
    if {[catch {exec ngspice -b list.sp > list.log 2>@1} message]} {
        error "stress: ngspice failed to list the netlist: $message"
    }
    set devices [stress::devices [stress::slurp expanded.txt]]

    file delete -force stress.txt
    stress::spit run.sp "$circuit\n[stress::control $devices]\n"
    if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
        error "stress: ngspice failed: $message"
    }
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Timestep too small).*} [stress::slurp run.log] line]} {
        error "stress: $line"
    }
    lassign [stress::worst $devices [stress::slurp stress.txt]] value device kind
    puts "note: largest terminal voltage is v$kind of $device"
    puts [format "vmax_v = %.6g" $value]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
