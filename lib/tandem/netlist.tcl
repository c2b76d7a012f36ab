# ============================================================================
# netlist.tcl   rectifier netlist from the sizing record
# ============================================================================

namespace eval tandem::netlist {}

# ---------------------------------------------------------------- divider
# The instances of divider NAME, its ELEMENTS from DRAIN to vss, its
# compensating element ending on GATE. Element k of divider A is MAk, each
# unit its own instance; inner nodes are a2, a3 and, inside a stack, a1_1.
proc tandem::netlist::divider {name elements drain gate} {
    set lines {}
    set k 0
    foreach element $elements ends [ends $name $elements $drain $gate] {
        lassign $ends upper lower
        lappend lines {*}[element M$name$k $element $upper $lower [inner $name $k ""]]
        incr k
    }
    return $lines
}

# The upper and lower node of each element of divider NAME. The node above
# element k is its drain, its gate or the letter and k.
proc tandem::netlist::ends {name elements drain gate} {
    set prefix [string tolower $name]
    set last [expr {[llength $elements] - 1}]
    set tap [tandem::divider::compensating $name $elements]
    set result {}
    set upper $drain
    for {set k 0} {$k <= $last} {incr k} {
        if {$k == $last} {
            set lower vss
        } elseif {($k == $tap && $name ne "F") || ($k + 1 == $tap && $name eq "F")} {
            set lower $gate
        } else {
            set lower $prefix[expr {$k + 1}]
        }
        lappend result [list $upper $lower]
        set upper $lower
    }
    return $result
}

# The name of the node inside element k of divider NAME below unit UNIT of
# a stack.
proc tandem::netlist::inner {name k unit} {
    return [string tolower $name]${k}_$unit
}

# One element between UPPER and LOWER: parallel div_seg cells, or a stack
# of div_seg_stack or div_seg_long cells whose gates all sit on LOWER.
proc tandem::netlist::element {label element upper lower inner} {
    set cell [tandem::divider::cell_name $element]
    lassign $element kind count
    set lines {}
    if {$kind eq "par"} {
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend lines "X${label}_$unit $upper $lower $cell"
        }
        return $lines
    }
    set top $upper
    for {set unit 1} {$unit <= $count} {incr unit} {
        set bottom [expr {$unit == $count ? $lower : "$inner$unit"}]
        lappend lines "X${label}_$unit $top $bottom $lower $cell"
        set top $bottom
    }
    return $lines
}

# ---------------------------------------------------------------- rectifier
# The rectifier subcircuit from RECORD: chain, limiter, dividers A to F and
# the tap capacitors, the PMOS taps across their top elements to the
# cathode and M1's tap to vss.
proc tandem::netlist::rectifier {record} {
    set chain [dict get $record chain]
    set sizes [dict create]
    foreach field $tandem::chain::fields {
        dict set sizes $field [lindex [dict get $chain $field] 0]
    }
    set lines [list ".subckt rectifier rf out vss" "" "* chain"]
    foreach line [split [string trim [tandem::chain::netlist $sizes]] \n] {
        if {![regexp {^\.(subckt|ends)} $line]} {
            lappend lines $line
        }
    }

    lappend lines "" "* limiter"
    set levels [lindex [dict get $record limiter levels] 0]
    set units [lindex [dict get $record limiter units] 0]
    foreach line [split [string trim [tandem::limiter::netlist $levels $units]] \n] {
        if {![regexp {^\.(subckt|ends)} $line]} {
            lappend lines [join [lmap word $line {
                expr {$word eq "top" ? "out" : $word eq "bottom" ? "vss" : $word}}]]
        }
    }

    set taps [lindex [dict get $record divider all tap_units] 0]
    foreach name $tandem::divider::names {
        set data [dict get $record divider $name]
        set drain [lindex [dict get $data drain] 0]
        set gate [dict get $tandem::divider::gates $name]
        lappend lines "" "* divider $name from $drain, compensating $gate"
        lappend lines {*}[divider $name [record_elements $name $data] $drain $gate]
        set other [expr {$name eq "F" ? "vss" : [dict get $tandem::divider::drains $name]}]
        for {set unit 1} {$unit <= $taps} {incr unit} {
            lappend lines "XC${name}_$unit $gate $other mim_unit"
        }
    }
    lappend lines "" ".ends rectifier"
    return [join [lmap line $lines {string trimright $line}] \n]\n
}

# The elements of a divider from its record lines, drain to vss.
proc tandem::netlist::record_elements {name data} {
    set top [dict get $data compensating]
    lassign [dict get $data lower] kind size count
    set lower [lrepeat $count [list $kind $size]]
    tandem::divider::check_element $top
    if {$name eq "F"} {
        return [concat $lower [list $top]]
    }
    return [concat [list $top] $lower]
}

proc tandem::netlist::text {design record} {
    set rule [string repeat = 76]
    return [join [list \
        "* rectifier  threshold-compensated rectifier of [dict get $design name]" \
        "* $rule" \
        "* rectifier.spice   generated by tandem-sizer netlist from the record" \
        "* $rule" \
        "* Written by tandem-sizer netlist from designs/[dict get $design name]/record.tcl." \
        "* Every unit is its own instance of a leaf cell of cells/." \
        "" [rectifier $record]] \n]
}

proc tandem::netlist::main {design build} {
    set path [file join $build record [dict get $design name].tcl]
    set record [tandem::record::parse $path]
    if {![dict exists $record divider]} {
        tandem::fail "netlist: [tandem::shown $path] has no divider lines"
    }
    set output [file join $build netlist rectifier.spice]
    tandem::write_file $output [text $design $record]
    puts stderr "netlist: [tandem::shown $output]"
}
