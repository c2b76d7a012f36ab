# ============================================================================
# proof.tcl   predicted compensation against the dividers' operating point
# ============================================================================

namespace eval tandem::proof {
    variable instance xdut
    variable mains {
        M1 {model sky130_fd_pr__nfet_01v8_lvt anode 0  cathode n1 divider F}
        M2 {model sky130_fd_pr__pfet_01v8_lvt anode n1 cathode n2 divider A}
        M3 {model sky130_fd_pr__pfet_01v8_lvt anode n2 cathode n3 divider B}
        M4 {model sky130_fd_pr__pfet_01v8_lvt anode n3 cathode n4 divider C}
        M5 {model sky130_fd_pr__pfet_01v8_lvt anode n4 cathode n5 divider D}
        M6 {model sky130_fd_pr__pfet_01v8_lvt anode n5 cathode n6 divider E}
    }
    variable forced {n1 n2 n3 n4 n5 n6 n7 out}
    variable iterations 5000
}

# ---------------------------------------------------------------- inputs
# What a command bench of the rectifier reads: its arguments, the design
# file and a record other than the design's committed one, signoff's
# variables, the record with its limited and divider lines at the corner,
# and the device fit at the corner as the sizer makes it. BENCH names the
# bench's script in the usage line.
proc tandem::proof::inputs {argv bench} {
    global env
    if {[llength $argv] ni {1 2}} {
        tandem::fail "usage: tclsh benches/$bench.tcl DESIGN ?RECORD?"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists env($name)]} {
            tandem::fail "$name is not set"
        }
    }
    set design [tandem::design::read [lindex $argv 0]]
    set corner $env(SIGNOFF_CORNER)
    if {![dict exists $design corners $corner]} {
        tandem::fail "the design has no corner $corner"
    }
    set folder $env(SIGNOFF_DIR)
    set path [file join designs [dict get $design name] record.tcl]
    if {[llength $argv] == 2} {
        set path [lindex $argv 1]
    }
    set record [tandem::record::parse $path]
    foreach section {limited divider} {
        if {![dict exists $record $section $corner]} {
            tandem::fail "the record has no $section lines at $corner"
        }
    }
    set fitted [tandem::fit::devices $design [list $corner] [file join $folder sizer] 1]
    return [dict create design $design corner $corner folder $folder record $record fitted $fitted \
                netlist $env(SIGNOFF_NETLIST) header $env(SIGNOFF_HEADER)]
}

# The net's name inside the rectifier instance.
proc tandem::proof::local {net} {
    variable instance
    return [regsub "^$instance\\." $net ""]
}

# ---------------------------------------------------------------- finder
# The net name of chain node NODE inside the rectifier instance; vss is
# ground and out a port.
proc tandem::proof::net {node} {
    variable instance
    if {$node in {0 out}} {
        return $node
    }
    return $instance.$node
}

# Each main device found in DEVICES (as tandem::stress::devices gives
# them) by its model and its anode and cathode nets, in either order on
# drain and source, with the one gate net that all its units share.
proc tandem::proof::find {devices} {
    variable mains
    set found [dict create]
    dict for {main spec} $mains {
        set ends [lsort [list [net [dict get $spec anode]] [net [dict get $spec cathode]]]]
        set gates {}
        set units 0
        foreach device $devices {
            lassign $device name kind model nets
            lassign $nets drain gate source
            if {$model ne [dict get $spec model] || [lsort [list $drain $source]] ne $ends} {
                continue
            }
            incr units
            if {$gate ni $gates} {
                lappend gates $gate
            }
        }
        if {$units == 0} {
            tandem::fail "proof: no [dict get $spec model] runs from [lindex $ends 0] to [lindex $ends 1] for $main"
        }
        if {[llength $gates] != 1} {
            tandem::fail "proof: the units of $main sit on [llength $gates] gate nets ([join $gates {, }])"
        }
        dict set found $main [dict create gate [lindex $gates 0] units $units]
    }
    return $found
}

# ---------------------------------------------------------------- deck
# The body of a deck with one operating point at each of LEVELS, the chain
# nodes forced to VOLTAGES (a dict by level of dicts by node), which prints
# every gate of GATES (a dict by main device) as m2_1, m2_2 and on. STARTS
# are .nodeset lines. At femtoampere currents ngspice's Newton steps need
# far more than the default 100 iterations before gmin stepping is tried.
proc tandem::proof::body {netlist voltages levels gates tolerance {starts {}}} {
    variable forced
    variable instance
    variable iterations
    lassign $tolerance gmin abstol
    set lines [list ".include $netlist" ".option gmin=$gmin abstol=$abstol itl1=$iterations" \
                   "$instance rf out 0 rectifier" "Vrf rf 0 0" {*}$starts]
    foreach node $forced {
        lappend lines "V$node [net $node] 0 [dict get $voltages [lindex $levels 0] $node]"
    }
    lappend lines ".control"
    set index 0
    foreach level $levels {
        incr index
        foreach node $forced {
            lappend lines "alter v$node [dict get $voltages $level $node]"
        }
        lappend lines "op"
        dict for {main gate} $gates {
            set name [string tolower $main]_$index
            lappend lines "let $name = v($gate)" "print $name"
        }
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# The names that tandem::proof::body prints.
proc tandem::proof::names {levels gates} {
    set names {}
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        foreach main [dict keys $gates] {
            lappend names [string tolower $main]_$index
        }
    }
    return $names
}

# ---------------------------------------------------------------- error
# The compensation read at a gate: cathode less gate for a PMOS, gate above
# vss for M1.
proc tandem::proof::compensation {main gate cathode} {
    expr {$main eq "M1" ? $gate : $cathode - $gate}
}

# The largest error in percent of the prediction, over ROWS of {main level
# predicted simulated}, and the row that has it.
proc tandem::proof::worst {rows} {
    set worst ""
    foreach row $rows {
        lassign $row main level predicted simulated
        if {![tandem::number $predicted] || ![tandem::number $simulated]} {
            tandem::fail "proof: $main at $level dBm has no number to compare ($predicted, $simulated)"
        }
        if {$predicted <= 0} {
            tandem::fail "proof: $main at $level dBm has a predicted compensation of $predicted V"
        }
        set error [expr {100.0 * abs($simulated - $predicted) / $predicted}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $main $level]
        }
    }
    if {$worst eq ""} {
        tandem::fail "proof: nothing to compare"
    }
    return $worst
}

# ---------------------------------------------------------------- start
# The model's voltage of every node of every divider, by net name inside
# the rectifier, at the drains of VOLTAGES (a dict by node).
proc tandem::proof::profile {record devices temp voltages} {
    set result [dict create]
    foreach name $tandem::divider::names {
        set data [dict get $record divider $name]
        set elements [tandem::netlist::record_elements $name $data]
        set drain [lindex [dict get $data drain] 0]
        set gate [dict get $tandem::divider::gates $name]
        set volts [dict get $voltages $drain]
        set current [dict get [tandem::divider::solve $devices $temp $elements $volts] current]
        set k 0
        set upper $volts
        foreach element $elements ends [tandem::netlist::ends $name $elements $drain $gate] {
            set inside [tandem::divider::inside $devices $temp $element $current]
            set lower [expr {$upper - [lindex $inside 0]}]
            set unit 0
            foreach value [lrange $inside 1 end] {
                incr unit
                dict set result [tandem::netlist::inner $name $k $unit] [expr {$lower + $value}]
            }
            if {[lindex $ends 1] ne "vss"} {
                dict set result [lindex $ends 1] $lower
            }
            set upper $lower
            incr k
        }
    }
    return $result
}

# Starting voltages for every node of every divider from the model, so that
# ngspice's first operating point at picoampere currents starts near its
# answer. The answer does not depend on them.
proc tandem::proof::nodesets {record devices temp voltages} {
    variable instance
    set lines {}
    dict for {net value} [profile $record $devices $temp $voltages] {
        lappend lines [format ".nodeset v(%s.%s)=%.6g" $instance $net $value]
    }
    return $lines
}
