# ============================================================================
# layout.tcl   floorplan of the rectifier from the sizing record
# ============================================================================
# Every instance of the netlist that the record writes is placed as an
# instance of its leaf cell, by the lower-left corner of the cell's drawn
# bounding box, in um. The bands from the bottom up: the MIM capacitors, one
# column of units a capacitor; the dividers, one block each; the chain and
# the limiter in one row, the units of a device side by side.

namespace eval tandem::layout {
    variable grid 0.005
    variable mim_gap     1.2
    variable channel     12.0
    variable device_gap  4.0
    variable divider_gap 1.5
    variable divider_row 2.6
    variable block_width 26.0
    variable block_gap   3.0
    variable cap_order   {1 F 2 A 3 B 4 C 5 D 6 E 7}
    variable divider_order {F A B C D E}
}

# ---------------------------------------------------------------- inputs
# The instances of the rectifier subcircuit in TEXT, each {name cell nets}.
proc tandem::layout::instances {text} {
    set inside 0
    set result {}
    foreach line [split $text \n] {
        set words [string trim $line]
        if {[regexp {^\.subckt\s+rectifier\s} $words]} {
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $words]} {
            set inside 0
            continue
        }
        if {!$inside || $words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        if {[string index $words 0] ne "X" || [llength $words] < 3} {
            tandem::fail "layout: '$words' is not an instance of a leaf cell"
        }
        lappend result [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
    }
    if {[llength $result] == 0} {
        tandem::fail "layout: the netlist has no instance in a subcircuit rectifier"
    }
    return $result
}

# The drawn bounding box of a cell in um, {x1 y1 x2 y2}.
proc tandem::layout::box {cell} {
    variable grid
    lassign [tandem::chain::cell_box $cell] x1 y1 x2 y2
    return [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] [expr {$x2 * $grid}] [expr {$y2 * $grid}]]
}

# The instances by group: the chain devices by their number, the limiter
# levels, the dividers and the capacitors by their letter or number.
proc tandem::layout::groups {instances} {
    set groups [dict create chain {} limiter {} divider {} cap {}]
    foreach instance $instances {
        set name [lindex $instance 0]
        if {[regexp {^XM([1-8])_\d+$} $name -> key]} {
            set kind chain
        } elseif {[regexp {^XL(\d+)_\d+$} $name -> key]} {
            set kind limiter
        } elseif {[regexp {^XM([A-F])\d+} $name -> key]} {
            set kind divider
        } elseif {[regexp {^XC([1-7A-F])_\d+$} $name -> key]} {
            set kind cap
        } else {
            tandem::fail "layout: the instance $name is of no group that the tiler places"
        }
        dict set groups $kind $key [concat [expr {[dict exists $groups $kind $key] ? [dict get $groups $kind $key] : {}}] \
                                         [list $instance]]
    }
    return $groups
}

# ---------------------------------------------------------------- floorplan
# A placement is {name cell x y}: the lower-left corner of the cell's box at
# x and y, in um.
proc tandem::layout::place {instance x y} {
    lassign [box [lindex $instance 1]] x1 y1
    return [list [lindex $instance 0] [lindex $instance 1] [format %.3f $x] [format %.3f $y]]
}

proc tandem::layout::width {cell} {
    lassign [box $cell] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc tandem::layout::height {cell} {
    lassign [box $cell] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# Every instance placed, as a list of placements.
proc tandem::layout::floorplan {instances} {
    variable mim_gap
    variable channel
    variable device_gap
    variable divider_gap
    variable divider_row
    variable block_width
    variable block_gap
    variable cap_order
    variable divider_order
    set groups [groups $instances]
    set placements {}

    # capacitors, a column of units each
    set x 0.0
    set top 0.0
    foreach key $cap_order {
        if {![dict exists $groups cap $key]} {
            continue
        }
        set y 0.0
        set wide 0.0
        foreach instance [dict get $groups cap $key] {
            set cell [lindex $instance 1]
            lappend placements [place $instance $x $y]
            set y [expr {$y + [height $cell] + $mim_gap}]
            set wide [expr {max($wide, [width $cell])}]
        }
        set top [expr {max($top, $y)}]
        set x [expr {$x + $wide + $mim_gap}]
    }

    # dividers, a block each, filled row by row
    set base [expr {$top + $channel}]
    set x 0.0
    set top $base
    foreach key $divider_order {
        if {![dict exists $groups divider $key]} {
            continue
        }
        set left $x
        set column $x
        set y $base
        set wide 0.0
        foreach instance [dict get $groups divider $key] {
            set cell [lindex $instance 1]
            set step [expr {[width $cell] + $divider_gap}]
            if {$column > $left && $column + [width $cell] > $left + $block_width} {
                set column $left
                set y [expr {$y + $divider_row}]
            }
            lappend placements [place $instance $column $y]
            set wide [expr {max($wide, $column + [width $cell] - $left)}]
            set column [expr {$column + $step}]
        }
        set top [expr {max($top, $y + $divider_row)}]
        set x [expr {$left + $wide + $block_gap}]
    }

    # chain and limiter in one row, the units of a device abutted
    set base [expr {$top + $channel}]
    set x 0.0
    foreach kind {chain limiter} {
        foreach key [lsort -dictionary [dict keys [dict get $groups $kind]]] {
            foreach instance [dict get $groups $kind $key] {
                lappend placements [place $instance $x $base]
                set x [expr {$x + [width [lindex $instance 1]]}]
            }
            set x [expr {$x + $device_gap}]
        }
    }
    return $placements
}

# ---------------------------------------------------------------- checks
# The box of a placement in um.
proc tandem::layout::placed_box {placement} {
    lassign $placement name cell x y
    lassign [box $cell] x1 y1 x2 y2
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# Two placements whose boxes share any area stop the tiler with one line.
proc tandem::layout::check {placements} {
    set boxes [lmap placement $placements {placed_box $placement}]
    set count [llength $placements]
    set order [lsort -real -indices [lmap b $boxes {lindex $b 0}]]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i]
        lassign [lindex $boxes $a] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $order $j]
            lassign [lindex $boxes $b] bx1 by1 bx2 by2
            if {$bx1 >= $ax2 - 1e-9} {
                break
            }
            if {$by1 < $ay2 - 1e-9 && $by2 > $ay1 + 1e-9} {
                set names [lsort [list [lindex $placements $a 0] [lindex $placements $b 0]]]
                tandem::fail "layout: the instances [lindex $names 0] and [lindex $names 1] overlap"
            }
        }
    }
}

# The bounding box of every placement, {x1 y1 x2 y2}, and its area in um2.
proc tandem::layout::extent {placements} {
    if {[llength $placements] == 0} {
        tandem::fail "layout: nothing is placed"
    }
    set extent [placed_box [lindex $placements 0]]
    foreach placement $placements {
        lassign [placed_box $placement] x1 y1 x2 y2
        lassign $extent a b c d
        set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    lassign $extent x1 y1 x2 y2
    return [list $extent [expr {($x2 - $x1) * ($y2 - $y1)}]]
}

# ---------------------------------------------------------------- magic
# The Magic Tcl script that places every instance in the top cell and saves
# it to PATH. The timestamp is fixed so that a rerun gives the same file.
proc tandem::layout::script {placements cells path} {
    set lines [list "drc off" "units microns" "snap internal" "addpath $cells" "load rectifier" \
                   "select top cell" "erase *"]
    foreach placement $placements {
        lassign $placement name cell x y
        lappend lines "box ${x}um ${y}um ${x}um ${y}um" "getcell $cell" "identify $name"
    }
    lappend lines "select clear" "save $path" "quit -noprompt"
    return [join $lines \n]\n
}

proc tandem::layout::main {design build} {
    set path [file join $build record [dict get $design name].tcl]
    set record [tandem::record::parse $path]
    if {![dict exists $record divider]} {
        tandem::fail "layout: [tandem::shown $path] has no divider lines"
    }
    set placements [floorplan [instances [tandem::netlist::rectifier $record]]]
    check $placements
    lassign [extent $placements] box area
    set folder [file normalize [file join $build mag]]
    file mkdir $folder
    set output [file join $folder rectifier.mag]
    file delete $output
    set tiler [file join $folder tiler.tcl]
    tandem::write_file $tiler [script $placements [file join $tandem::root cells] $output]
    set rc [file join $::env(PDK_ROOT) [dict get $design kit] libs.tech magic [dict get $design kit].magicrc]
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $tiler </dev/null >& tiler.log} message]
    cd $here
    if {$code || ![file exists $output]} {
        tandem::fail "layout: magic did not write [tandem::shown $output] ([tandem::shown $folder]/tiler.log)"
    }
    puts stderr "layout: [tandem::shown $output], [llength $placements] instances"
    lassign $box x1 y1 x2 y2
    puts [format "layout.width_um = %.2f" [expr {$x2 - $x1}]]
    puts [format "layout.height_um = %.2f" [expr {$y2 - $y1}]]
    puts [format "layout.area_um2 = %.1f" $area]
}
