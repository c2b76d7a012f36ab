# ============================================================================
# stress.tcl   peak voltages across every transistor and MIM capacitor
# ============================================================================
# Devices are found by model name in the netlist given, flattened through
# its own subcircuits, so an extracted device is never missed. A plain C
# element is wiring or a bench part and is never taken for a MIM capacitor.

namespace eval tandem::stress {
    variable kinds {
        sky130_fd_pr__pfet_01v8        fet_1v8
        sky130_fd_pr__pfet_01v8_lvt    fet_1v8
        sky130_fd_pr__pfet_01v8_hvt    fet_1v8
        sky130_fd_pr__nfet_01v8        fet_1v8
        sky130_fd_pr__nfet_01v8_lvt    fet_1v8
        sky130_fd_pr__nfet_g5v0d10v5   fet_5v
        sky130_fd_pr__pfet_g5v0d10v5   fet_5v
        sky130_fd_pr__cap_mim_m3_1     mim
    }
    variable terminals {fet_1v8 4 fet_5v 4 mim 2}
    variable ignored {r c l v i b e f g h k}
}

# ---------------------------------------------------------------- netlist
# Joins continuation lines and drops comments.
proc tandem::stress::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every MOS transistor and MIM capacitor as {name kind model nets params},
# with hierarchical net names as ngspice prints them and the instance's
# parameters as a dict, as written.
proc tandem::stress::devices {text} {
    set subckts [dict create]
    set top {}
    set inside ""
    foreach line [lines $text] {
        set words [string tolower $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            dict set subckts $inside [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {[string index $first 0] eq "."} {
            continue
        } elseif {$inside ne ""} {
            dict with subckts $inside {
                lappend lines $words
            }
        } else {
            lappend top $words
        }
    }
    set found {}
    expand $subckts $top [dict create] "" found
    return $found
}

proc tandem::stress::net {node mapping prefix} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $mapping $node]} {
        return [dict get $mapping $node]
    }
    return $prefix$node
}

proc tandem::stress::expand {subckts lines mapping prefix foundName} {
    variable kinds
    variable terminals
    variable ignored
    upvar 1 $foundName found
    foreach words $lines {
        set name [lindex $words 0]
        set letter [string index $name 0]
        if {$letter in $ignored} {
            continue
        }
        if {$letter ni {x m}} {
            tandem::fail "stress: device $prefix$name is of a kind it does not know"
        }
        set fields {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend fields $word
            } else {
                lassign [split $word =] key value
                dict set params $key $value
            }
        }
        set target [lindex $fields end]
        set nodes [lrange $fields 0 end-1]
        if {[dict exists $subckts $target]} {
            set ports [dict get $subckts $target ports]
            if {[llength $ports] != [llength $nodes]} {
                tandem::fail "stress: $prefix$name has [llength $nodes] nodes, $target takes [llength $ports]"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port [net $node $mapping $prefix]
            }
            expand $subckts [dict get $subckts $target lines] $inner $prefix$name. found
            continue
        }
        if {![dict exists $kinds $target]} {
            tandem::fail "stress: device $prefix$name is of a kind it does not know: $target"
        }
        set kind [dict get $kinds $target]
        set count [dict get $terminals $kind]
        if {[llength $nodes] != $count} {
            tandem::fail "stress: device $prefix$name ($target) has [llength $nodes] terminals, not $count"
        }
        set nets {}
        foreach node $nodes {
            lappend nets [net $node $mapping $prefix]
        }
        lappend found [list $prefix$name $kind $target $nets $params]
    }
}

# The nets that carry a waveform, ground left out.
proc tandem::stress::nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 3] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# ---------------------------------------------------------------- figures
# The largest peak voltage of each kind over SAMPLES, rows of the voltages
# of NETS, with the device and terminal pair that carry it.
proc tandem::stress::figures {devices nets samples} {
    set index [dict create 0 -1]
    set position 0
    foreach net $nets {
        dict set index $net $position
        incr position
    }
    set worst [dict create]
    foreach device $devices {
        lassign $device name kind model terminals
        set count [llength $terminals]
        for {set a 0} {$a < $count} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                set first [dict get $index [lindex $terminals $a]]
                set second [dict get $index [lindex $terminals $b]]
                set peak 0.0
                foreach sample $samples {
                    set va [expr {$first < 0 ? 0.0 : [lindex $sample $first]}]
                    set vb [expr {$second < 0 ? 0.0 : [lindex $sample $second]}]
                    set peak [expr {max($peak, abs($va - $vb))}]
                }
                if {![dict exists $worst $kind] || $peak > [dict get $worst $kind value]} {
                    dict set worst $kind [dict create value $peak device $name \
                        pair [list [lindex $terminals $a] [lindex $terminals $b]]]
                }
            }
        }
    }
    if {![dict exists $worst mim]} {
        tandem::fail "stress: the netlist has no cap_mim_m3_1 capacitor"
    }
    if {![dict exists $worst fet_1v8]} {
        tandem::fail "stress: the netlist has no 1.8 V transistor"
    }
    return $worst
}

# ---------------------------------------------------------------- bench
namespace eval tandem::stress {
    variable steps 120
}

# Solves DECK at LEVEL dBm with the compensation given, then runs three
# periods from the solution at a finer step with every device net probed,
# and returns the worst of each kind with the point.
proc tandem::stress::measure {design deck circuit folder level vcomp vcomp1} {
    variable steps
    set devices [devices $circuit]
    set nets [nets $devices]
    set id [tandem::spice::start $folder $deck]
    try {
        tandem::spice::exchange $id "alterparam vcomp=$vcomp\nalterparam vcomp1=$vcomp1"
        set target [tandem::power::watts $level]
        set bench [tandem::study::bench $design $target]
        set point [tandem::steady::point $id $bench [tandem::study::estimate $design $target]]
        dict set bench probes $nets
        dict set bench steps $steps
        set values [tandem::steady::measure $id $bench [dict get $point state]]
    } finally {
        tandem::spice::stop $id
    }
    return [dict create worst [figures $devices $nets [dict get $values probes]] \
                point $point devices [llength $devices]]
}
