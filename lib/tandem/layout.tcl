# ============================================================================
# layout.tcl   tiler of the rectifier from the sizing record
# ============================================================================
# Every instance of the netlist that the record writes is placed as an
# instance of its leaf cell, by the lower-left corner of the cell's drawn
# bounding box, in um, and wired in the top cell. The bands from the bottom
# up: the MIM capacitors, a column of units each; the lower channel; two
# rows of dividers; the upper channel; the chain and the limiter in one row.
# Buses inside a band are metal2, drops into a channel metal3 and channel
# tracks metal4. A net in both channels takes a metal3 trunk at the right.

namespace eval tandem::layout {
    variable grid          0.005
    variable mim_gap       1.2
    variable device_gap    4.0
    variable cell_gap      1.3
    variable block_gap     3.0
    variable row_gap       3.0
    variable track_pitch   0.8
    variable track_width   0.4
    variable margin        1.5
    variable cap_order     {1 F 2 A 3 B 4 C 5 D 6 E 7}
    variable ports         {rf out vss}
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

proc tandem::layout::width {cell} {
    lassign [box $cell] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc tandem::layout::height {cell} {
    lassign [box $cell] x1 y1 x2 y2
    expr {$y2 - $y1}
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
        set members [expr {[dict exists $groups $kind $key] ? [dict get $groups $kind $key] : {}}]
        dict set groups $kind $key [concat $members [list $instance]]
    }
    return $groups
}

# ---------------------------------------------------------------- floorplan
# A placement is {name cell x y}: the lower-left corner of the cell's box at
# x and y, in um.
proc tandem::layout::place {instance x y} {
    return [list [lindex $instance 0] [lindex $instance 1] [format %.3f $x] [format %.3f $y]]
}

# The origin of a placed cell in um, {x y}.
proc tandem::layout::origin {placement} {
    lassign $placement name cell x y
    lassign [box $cell] x1 y1
    list [expr {$x - $x1}] [expr {$y - $y1}]
}

# The nets of the instances of GROUP that other groups or the ports share.
proc tandem::layout::outer_nets {group all} {
    variable ports
    set own [dict create]
    foreach instance $group {
        foreach net [lindex $instance 2] {
            dict set own $net 1
        }
    }
    set result {}
    dict for {net -} $own {
        set elsewhere [expr {$net in $ports}]
        foreach instance $all {
            if {$instance ni $group && $net in [lindex $instance 2]} {
                set elsewhere 1
                break
            }
        }
        if {$elsewhere} {
            lappend result $net
        }
    }
    return [lsort -dictionary $result]
}

# The nets that swing with `rf`: those joined to it through capacitors
# (mim_unit instances), as the odd chain nodes and their taps are. The
# others are held at RF by the capacitors to `vss`, or carry only DC.
proc tandem::layout::swinging {instances} {
    set result [list rf]
    set grown 1
    while {$grown} {
        set grown 0
        foreach instance $instances {
            lassign $instance name cell nets
            if {$cell ne "mim_unit"} {
                continue
            }
            lassign $nets a b
            foreach {x y} [list $a $b $b $a] {
                if {$x in $result && $y ni $result && $y ne "vss"} {
                    lappend result $y
                    set grown 1
                }
            }
        }
    }
    return [lsort -dictionary $result]
}

# The tracks of a channel in order: the nets that swing with `rf` side by
# side, then the others, so that each channel has one boundary between a
# swinging net and a quiet one. A swinging net's capacitance to a quiet
# one loads `rf` through its coupling capacitor; to another swinging net
# it costs almost nothing, as both move together.
proc tandem::layout::track_order {nets swing} {
    set first [lmap net $nets {expr {$net in $swing ? $net : [continue]}}]
    set then [lmap net $nets {expr {$net ni $swing ? $net : [continue]}}]
    concat $first $then
}

# The width of a divider's row of cells.
proc tandem::layout::divider_width {group} {
    variable cell_gap
    set sum 0.0
    foreach instance $group {
        set sum [expr {$sum + [width [lindex $instance 1]] + $cell_gap}]
    }
    expr {$sum - $cell_gap}
}

# The dividers shared between two rows, the widest first into the row that
# is shorter so far. Returns {upper lower}, each a list of divider keys.
proc tandem::layout::rows {groups} {
    set keys [dict keys [dict get $groups divider]]
    set order [lsort -real -decreasing -index 1 [lmap key $keys {
        list $key [divider_width [dict get $groups divider $key]]}]]
    set rows {{} {}}
    set widths {0.0 0.0}
    foreach item $order {
        lassign $item key wide
        set row [expr {[lindex $widths 1] < [lindex $widths 0] ? 1 : 0}]
        lset rows $row [concat [lindex $rows $row] [list $key]]
        lset widths $row [expr {[lindex $widths $row] + $wide}]
    }
    return $rows
}

# The whole plan: every placement, the divider rows and the nets of each
# channel. Only the placements depend on nothing else.
proc tandem::layout::plan {instances} {
    variable mim_gap
    variable device_gap
    variable cell_gap
    variable block_gap
    variable row_gap
    variable track_pitch
    variable margin
    variable cap_order
    set groups [groups $instances]
    lassign [rows $groups] upper_row lower_row

    # nets of each channel
    set chain [concat {*}[dict values [dict get $groups chain]] {*}[dict values [dict get $groups limiter]]]
    set caps [concat {*}[dict values [dict get $groups cap]]]
    set upper [outer_nets $chain $instances]
    set lower [outer_nets $caps $instances]
    foreach {row channel} [list $upper_row upper $lower_row lower] {
        foreach key $row {
            set nets [outer_nets [dict get $groups divider $key] $instances]
            set $channel [lsort -dictionary -unique [concat [set $channel] $nets]]
        }
    }
    set swing [swinging $instances]
    set upper [track_order $upper $swing]
    set lower [track_order $lower $swing]
    set both [lmap net $upper {expr {$net in $lower ? $net : [continue]}}]
    set placements {}

    # capacitors, a column of units each: the quiet ones, then those whose
    # plates both swing with rf, at the right beside the trunks, so that the
    # swinging nets' tracks in the lower channel are short and only one
    # pair of columns has a swinging plate beside a quiet one
    set quiet {}
    set swung {}
    foreach key $cap_order {
        if {![dict exists $groups cap $key]} {
            continue
        }
        set nets [lindex [dict get $groups cap $key] 0 2]
        if {[lindex $nets 0] in $swing && [lindex $nets 1] in $swing} {
            lappend swung $key
        } else {
            lappend quiet $key
        }
    }
    set x 0.0
    set top 0.0
    foreach key [concat $quiet $swung] {
        set y 0.0
        set wide 0.0
        foreach instance [dict get $groups cap $key] {
            set cell [lindex $instance 1]
            lappend placements [place $instance $x $y]
            set y [expr {$y + [height $cell] + $mim_gap}]
            set wide [expr {max($wide, [width $cell])}]
        }
        set top [expr {max($top, $y + 1.5)}]
        set x [expr {$x + $wide + $mim_gap}]
    }
    set lower_base [expr {$top + $margin}]
    set lower_top [expr {$lower_base + [llength $lower] * $track_pitch + $margin}]

    # dividers, the lower row above the lower channel, the upper row above it
    set row_base [dict create]
    set y [expr {$lower_top + 1.5}]
    foreach row [list $lower_row $upper_row] {
        set x 0.0
        foreach key $row {
            foreach instance [dict get $groups divider $key] {
                set cell [lindex $instance 1]
                lassign [box $cell] x1 y1
                lappend placements [place $instance $x [expr {$y + $y1}]]
                set x [expr {$x + [width $cell] + $cell_gap}]
            }
            set x [expr {$x - $cell_gap + $block_gap}]
        }
        dict set row_base $row $y
        set y [expr {$y + 1.0 + $row_gap + 1.0}]
    }
    set upper_base [expr {$y - 1.0 - $row_gap + 1.0 + 1.5}]
    set upper_top [expr {$upper_base + [llength $upper] * $track_pitch + $margin}]

    # chain and limiter in one row, the units of a device abutted
    set chain_y [expr {$upper_top + 1.5}]
    set x $device_gap
    foreach kind {chain limiter} {
        foreach key [lsort -dictionary [dict keys [dict get $groups $kind]]] {
            foreach instance [dict get $groups $kind $key] {
                set cell [lindex $instance 1]
                lassign [box $cell] x1 y1
                lappend placements [place $instance $x [expr {$chain_y + 1.03 + $y1}]]
                set x [expr {$x + [width $cell]}]
            }
            set x [expr {$x + $device_gap}]
        }
    }
    return [dict create placements $placements groups $groups rows [list $upper_row $lower_row] \
                upper $upper lower $lower both $both \
                channels [dict create lower [list $lower_base $lower_top] upper [list $upper_base $upper_top]]]
}

proc tandem::layout::floorplan {instances} {
    dict get [plan $instances] placements
}

# ---------------------------------------------------------------- wires
# The metal1 strips and pads of the chain's cells in the cell's own um and
# the heights of their buses. The tiler wires the cells as drawn.
namespace eval tandem::layout {
    variable stages {
        rect_stage_p_l050 {anode {0.14 0.37} cathode {1.17 1.40} strip {0.04 4.96} gate {0.595 0.945 5.34 5.63}
                           well {-0.775 -0.485} buses {anode 3.5 cathode 1.5}}
        rect_stage_p      {anode {0.14 0.37} cathode {1.17 1.40} strip {0.04 4.96} gate {0.595 0.945 5.34 5.63}
                           well {-0.775 -0.485} buses {anode 3.5 cathode 1.5}}
        lim_stage_p       {anode {0.14 0.37} cathode {1.17 1.40} strip {0.04 4.96} gate {0.595 0.945 5.34 5.63}
                           well {-0.775 -0.485} buses {anode 3.5 cathode 1.5}}
        rect_stage_n      {anode {0.14 0.37} cathode {1.02 1.25} strip {0.04 2.21} gate {0.52 0.87 2.59 2.88}
                           well {-0.775 -0.485} buses {anode 1.7 cathode 0.6}}
    }
    variable segments {
        div_seg       {top 0.26 bottom 1.78}
        div_seg_stack {top 0.26 bottom 1.78 gate 1.02}
        div_seg_long  {top 0.26 bottom 8.78 gate 4.52}
    }
    variable low      0.21
    variable high     0.835
    variable foot    -0.6
    variable via1     0.26
    variable via2     0.28
    variable via3     0.32
    variable m2_wide  0.32
    variable m3_wide  0.34
    variable m3_space 0.3
}

# A square of SIZE centred on X and Y, as {x1 y1 x2 y2}.
proc tandem::layout::square {x y size} {
    set half [expr {$size / 2.0}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via from metal1 to metal2 on a metal1 strip narrower than the via: the
# cut and a metal1 pad 0.03 um wider each side across the strip.
# The cut of a via at X and Y: m2contact from metal1 to metal2, m3contact
# from metal2 to metal3 or via3 from metal3 to metal4, each of its least size.
proc tandem::layout::via_at {layer x y} {
    variable via1
    variable via2
    variable via3
    set size [dict get [dict create m2contact $via1 m3contact $via2 via3 $via3] $layer]
    concat $layer [square $x $y $size]
}

proc tandem::layout::via1_on_strip {x y} {
    variable via1
    lassign [square $x $y $via1] x1 y1 x2 y2
    list [list m2contact $x1 $y1 $x2 $y2] [list metal1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2]
}

# A metal2 line on Y from X1 to X2, wide enough for a via at either end.
proc tandem::layout::m2_line {x1 x2 y} {
    variable m2_wide
    set half [expr {$m2_wide / 2.0}]
    list metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

# The wiring state: rects {layer x1 y1 x2 y2}, labels {net layer box},
# metal3 verticals {net x y1 y2} and the channel taps {net channel x}.
proc tandem::layout::wiring {} {
    dict create rects {} labels {} verticals {} taps {}
}

# Whether a metal3 vertical of NET at X from Y1 to Y2, of the drops' width,
# keeps its distance from every vertical of another net in WIRES. A
# vertical is {net x y1 y2 ?half?}, half its width defaulting to a drop's.
proc tandem::layout::free {wires net x y1 y2} {
    variable m3_wide
    variable m3_space
    foreach vertical [dict get $wires verticals] {
        lassign $vertical other ox oy1 oy2 half
        if {$other eq $net} {
            continue
        }
        if {$half eq ""} {
            set half [expr {$m3_wide / 2.0}]
        }
        set reach [expr {$m3_wide / 2.0 + $half + $m3_space}]
        if {abs($ox - $x) < $reach && $y1 < $oy2 + $m3_space && $y2 > $oy1 - $m3_space} {
            return 0
        }
    }
    return 1
}

# The first of CANDIDATES (x values) at which a vertical of NET from Y1 to
# Y2 is free, or empty when none is.
proc tandem::layout::pick {wires net candidates y1 y2} {
    foreach x $candidates {
        if {[free $wires $net $x $y1 $y2]} {
            return $x
        }
    }
    return ""
}

# X values from CENTRE outward in steps of 0.1 um, within LOW and HIGH.
proc tandem::layout::around {centre low high} {
    set result [list $centre]
    for {set k 1} {$k < 400} {incr k} {
        foreach x [list [expr {$centre + 0.1 * $k}] [expr {$centre - 0.1 * $k}]] {
            if {$x >= $low && $x <= $high} {
                lappend result $x
            }
        }
    }
    return $result
}

# A metal3 drop of NET at X from Y1 to Y2 that meets a metal2 line at each
# of HEIGHTS by a via, and taps CHANNEL unless it is empty.
proc tandem::layout::drop {wiresName net x heights y1 y2 channel} {
    variable m3_wide
    upvar 1 $wiresName wires
    foreach y $heights {
        dict lappend wires rects [via_at m3contact $x $y]
    }
    dict lappend wires rects [list metal3 [expr {$x - $m3_wide / 2.0}] $y1 [expr {$x + $m3_wide / 2.0}] $y2]
    dict lappend wires verticals [list $net $x $y1 $y2]
    if {$channel ne ""} {
        dict lappend wires taps [list $net $channel $x]
    }
}

# ---------------------------------------------------------------- chain
# The devices of the chain band in order, each a dict of name, cell, nets,
# the x of every unit's origin and the origin's y.
proc tandem::layout::devices {placements instances} {
    set nets [dict create]
    foreach instance $instances {
        dict set nets [lindex $instance 0] [lindex $instance 2]
    }
    set devices {}
    set key ""
    foreach placement $placements {
        set name [lindex $placement 0]
        if {![regexp {^X(M[1-8]|L\d+)_\d+$} $name -> device]} {
            continue
        }
        lassign [origin $placement] x y
        if {$device ne $key} {
            lappend devices [dict create name $device cell [lindex $placement 1] nets [dict get $nets $name] \
                                 units {} y $y]
            set key $device
        }
        set last [lindex $devices end]
        dict lappend last units $x
        lset devices end $last
    }
    return $devices
}

# The chain band: every device's anode, cathode and gate buses, its well
# tie and, where its gate is its cathode, a gate tie in every unit; then a
# drop at each boundary between devices for the nets that meet there and
# one for each gate bus, each down to the upper channel where the net
# leaves the band, or joining the buses alone where it does not.
proc tandem::layout::chain_wires {wiresName devices outer heights} {
    variable stages
    variable device_gap
    upvar 1 $wiresName wires
    set buses {}
    foreach device $devices {
        set cell [dict get $device cell]
        if {![dict exists $stages $cell]} {
            tandem::fail "layout: the chain cell $cell has no wiring in the tiler"
        }
        set stage [dict get $stages $cell]
        lassign [dict get $device nets] anode cathode gate well
        set y0 [dict get $device y]
        set units [dict get $device units]
        set ends [dict create]
        foreach role {anode cathode} {
            lassign [dict get $stage $role] s1 s2
            set y [expr {$y0 + [dict get $stage buses $role]}]
            foreach x0 $units {
                dict lappend wires rects {*}[via1_on_strip [expr {$x0 + ($s1 + $s2) / 2.0}] $y]
            }
            dict set ends $role [list [expr {[lindex $units 0] + ($s1 + $s2) / 2.0}] \
                                     [expr {[lindex $units end] + ($s1 + $s2) / 2.0}] $y]
        }
        lassign [dict get $stage gate] g1 g2 g3 g4
        lassign [dict get $stage strip] t1 t2
        lassign [dict get $stage well] w1 w2

        # the well or substrate tied to the anode or cathode strip
        if {$well eq $cathode} {
            set tie [dict get $stage cathode]
        } elseif {$well eq $anode} {
            set tie [dict get $stage anode]
        } else {
            tandem::fail "layout: the well of [dict get $device name] is on $well, neither its anode nor its cathode"
        }
        foreach x0 $units {
            dict lappend wires rects [list metal1 [expr {$x0 + [lindex $tie 0]}] [expr {$y0 + $w2 - 0.015}] \
                                          [expr {$x0 + [lindex $tie 1]}] [expr {$y0 + $t1 + 0.01}]]
        }
        if {$gate eq $cathode} {
            lassign [dict get $stage cathode] c1 c2
            foreach x0 $units {
                dict lappend wires rects \
                    [list metal1 [expr {$x0 + $g2}] [expr {$y0 + $g3}] [expr {$x0 + $c2}] [expr {$y0 + $g4}]] \
                    [list metal1 [expr {$x0 + $c1}] [expr {$y0 + $t2 - 0.01}] [expr {$x0 + $c2}] [expr {$y0 + $g3 + 0.01}]]
            }
        } else {
            set y [expr {$y0 + ($g3 + $g4) / 2.0}]
            foreach x0 $units {
                dict lappend wires rects [via_at m2contact [expr {$x0 + ($g1 + $g2) / 2.0}] $y]
            }
            set first [expr {[lindex $units 0] + ($g1 + $g2) / 2.0}]
            set last [expr {[lindex $units end] + ($g1 + $g2) / 2.0}]
            dict set ends gate [list $first $last $y]
            lappend buses [list $gate [list gate $ends] [around [expr {($first + $last) / 2.0}] $first $last]]
        }
        set left [expr {[lindex $units 0] - $device_gap / 2.0}]
        set right [expr {[lindex $units end] + [width $cell] + $device_gap / 2.0}]
        lappend buses [list $anode [list anode $ends] [around $left [expr {$left - 1.6}] [expr {$left + 1.6}]]]
        lappend buses [list $cathode [list cathode $ends] [around $right [expr {$right - 1.6}] [expr {$right + 1.6}]]]
    }

    # one drop a net at each boundary, the buses of that net joined by it
    set joined [dict create]
    foreach bus $buses {
        lassign $bus net member candidates
        dict lappend joined [list $net [format %.3f [lindex $candidates 0]]] [list $member $candidates]
    }
    dict for {key members} $joined {
        lassign $key net
        set candidates [lindex $members 0 1]
        set top -Inf
        set bottom Inf
        foreach member $members {
            lassign [lindex $member 0] role ends
            set y [lindex [dict get $ends $role] 2]
            set top [expr {max($top, $y)}]
            set bottom [expr {min($bottom, $y)}]
        }
        set leaves [expr {$net in $outer}]
        set low [expr {$leaves ? [track_end $heights upper $net above] : $bottom}]
        set x [pick $wires $net $candidates $low [expr {$top + 0.17}]]
        if {$x eq ""} {
            tandem::fail "layout: no room for the metal3 drop of $net from the chain"
        }
        set levels {}
        foreach member $members {
            lassign [lindex $member 0] role ends
            lassign [dict get $ends $role] from to y
            set line [m2_line [expr {min($from, $x)}] [expr {max($to, $x)}] $y]
            dict lappend wires rects $line
            dict lappend wires labels [concat $net $line]
            lappend levels $y
        }
        set end [expr {$leaves ? $low : $bottom - 0.17}]
        drop wires $net $x $levels $end [expr {$top + 0.17}] [expr {$leaves ? "upper" : ""}]
    }
}

# ---------------------------------------------------------------- dividers
# One divider's row of cells from its drain to vss: a cell's bottom is the
# next cell's top, joined on the low lane, except inside a parallel element,
# whose tops join on the high lane and bottoms on the foot lane below the
# row; the gates of a stack element, on the high lane, join its last cell's
# bottom. Each net that leaves the divider drops from its metal2 to CHANNEL,
# up or down.
proc tandem::layout::divider_wires {wiresName placements group outer channel heights} {
    variable segments
    variable low
    variable high
    variable foot
    upvar 1 $wiresName wires
    set cells {}
    foreach instance $group {
        set name [lindex $instance 0]
        set placement [lsearch -inline -index 0 $placements $name]
        set cell [lindex $instance 1]
        if {![dict exists $segments $cell]} {
            tandem::fail "layout: the divider cell $cell has no wiring in the tiler"
        }
        lassign [origin $placement] x0 y0
        lassign [lindex $instance 2] top bottom gate
        if {![regexp {^XM[A-F](\d+)_\d+$} $name -> element]} {
            tandem::fail "layout: the divider instance $name names no element"
        }
        lappend cells [dict create name $name cell $cell x $x0 y $y0 top $top bottom $bottom gate $gate \
                           element $element]
    }

    # the pins' vias, and the low lane between neighbours
    set sites [dict create]
    set count [llength $cells]
    for {set k 0} {$k < $count} {incr k} {
        set c [lindex $cells $k]
        set pins [dict get $segments [dict get $c cell]]
        set x0 [dict get $c x]
        set y0 [dict get $c y]
        foreach role {top bottom} {
            dict lappend wires rects {*}[via1_on_strip [expr {$x0 + [dict get $pins $role]}] [expr {$y0 + $low}]]
        }
        if {$k > 0 && [dict get [lindex $cells [expr {$k - 1}]] element] eq [dict get $c element]
            && [dict get $c cell] eq "div_seg"} {
            continue
        }
        if {$k > 0} {
            set previous [lindex $cells [expr {$k - 1}]]
            if {[dict get $previous bottom] ne [dict get $c top]} {
                tandem::fail "layout: [dict get $previous name] and [dict get $c name] are neighbours on\
                              different nets, which the tiler does not wire"
            }
            set from [expr {[dict get $previous x] + [dict get $segments [dict get $previous cell] bottom]}]
            set to [expr {$x0 + [dict get $pins top]}]
            set line [m2_line $from $to [expr {$y0 + $low}]]
            dict lappend wires rects $line
            dict lappend wires labels [concat [dict get $c top] $line]
            dict lappend sites [dict get $c top] [list $from $to [expr {$y0 + $low}]]
        }
    }

    # gates of each stack element on the high lane, to its last bottom
    set elements [dict create]
    foreach c $cells {
        dict lappend elements [dict get $c element] $c
    }
    dict for {element members} $elements {
        set first [lindex $members 0]
        set last [lindex $members end]
        if {[dict get $first cell] eq "div_seg"} {
            if {[llength $members] == 1} {
                continue
            }
            foreach role {top bottom} lane [list $high $foot] {
                set xs {}
                foreach c $members {
                    set x [expr {[dict get $c x] + [dict get $segments div_seg $role]}]
                    set y [expr {[dict get $c y] + $low}]
                    set y_lane [expr {[dict get $c y] + $lane}]
                    dict lappend wires rects [list metal2 [expr {$x - 0.16}] [expr {min($y, $y_lane) - 0.16}] \
                                                  [expr {$x + 0.16}] [expr {max($y, $y_lane) + 0.16}]]
                    lappend xs $x
                }
                set line [m2_line [lindex $xs 0] [lindex $xs end] $y_lane]
                dict lappend wires rects $line
                dict lappend wires labels [concat [dict get $first $role] $line]
            }
            continue
        }
        set y [expr {[dict get $first y] + $high}]
        foreach c $members {
            if {[dict get $c gate] ne [dict get $last bottom]} {
                tandem::fail "layout: the gate of [dict get $c name] is not its element's lower node"
            }
            set gx [expr {[dict get $c x] + [dict get $segments [dict get $c cell] gate]}]
            dict lappend wires rects [via_at m2contact $gx $y]
        }
        set start [expr {[dict get $first x] + [dict get $segments [dict get $first cell] gate]}]
        set end [expr {[dict get $last x] + [dict get $segments [dict get $last cell] bottom]}]
        set line [m2_line $start $end $y]
        dict lappend wires rects $line [list metal2 [expr {$end - 0.16}] [expr {[dict get $last y] + $low}] \
                                            [expr {$end + 0.16}] $y]
        dict lappend wires labels [concat [dict get $last bottom] $line]
    }

    # the ends of the row
    set first [lindex $cells 0]
    set last [lindex $cells end]
    set x_top [expr {[dict get $first x] + [dict get $segments [dict get $first cell] top]}]
    set x_bottom [expr {[dict get $last x] + [dict get $segments [dict get $last cell] bottom]}]
    dict lappend sites [dict get $first top] [list [expr {max($x_top - 1.8, 0.2)}] $x_top [expr {[dict get $first y] + $low}]]
    dict lappend sites [dict get $last bottom] [list $x_bottom [expr {$x_bottom + 1.8}] [expr {[dict get $last y] + $low}]]

    # each net that leaves the divider drops from one of its sites
    set side [expr {$channel eq "lower" ? "above" : "below"}]
    foreach net $outer {
        set target [track_end $heights $channel $net $side]
        if {![dict exists $sites $net]} {
            tandem::fail "layout: the divider net $net has no place on its row to leave from"
        }
        set x ""
        foreach site [dict get $sites $net] {
            lassign $site from to y
            set candidates [around [expr {($from + $to) / 2.0}] [expr {min($from, $to)}] [expr {max($from, $to)}]]
            set y1 [expr {$target < $y ? $target : $y - 0.17}]
            set y2 [expr {$target < $y ? $y + 0.17 : $target}]
            set x [pick $wires $net $candidates $y1 $y2]
            if {$x ne ""} {
                dict lappend wires rects [m2_line [expr {min($from, $to, $x)}] [expr {max($from, $to, $x)}] $y]
                drop wires $net $x [list $y] $y1 $y2 $channel
                break
            }
        }
        if {$x eq ""} {
            tandem::fail "layout: no room for the metal3 drop of $net from its divider"
        }
    }
}

# ---------------------------------------------------------------- capacitors
# One capacitor's column: the top plates joined by a metal4 strap and
# taken down to metal3 above the column, the bottom plates by a metal3
# strap along their tabs, both up to the lower channel.
proc tandem::layout::cap_wires {wiresName placements group heights} {
    variable m3_wide
    upvar 1 $wiresName wires
    set origins [lmap instance $group {origin [lsearch -inline -index 0 $placements [lindex $instance 0]]}]
    lassign [lindex $group 0 2] top bottom
    lassign [lindex $origins 0] x0 y_first
    set y_last [lindex $origins end 1]
    set xt [expr {$x0 + 5.515}]
    set xb [expr {$x0 + 11.2}]
    # the metal3 under the via keeps 1.34 um from the plates' MIM layer
    set via_y [expr {$y_last + 11.03 + 1.6}]
    set top_end [track_end $heights lower $top below]
    set bottom_end [track_end $heights lower $bottom below]
    dict lappend wires rects [list metal4 [expr {$xt - 0.2}] [expr {$y_first + 5.0}] [expr {$xt + 0.2}] [expr {$via_y + 0.2}]] \
        [via_at via3 $xt $via_y] \
        [list metal3 [expr {$xt - $m3_wide / 2.0}] [expr {$via_y - 0.19}] [expr {$xt + $m3_wide / 2.0}] $top_end] \
        [list metal3 [expr {$xb - 0.3}] [expr {$y_first + 4.5}] [expr {$xb + 0.3}] $bottom_end]
    dict lappend wires verticals [list $top $xt [expr {$via_y - 0.19}] $top_end] \
        [list $bottom $xb [expr {$y_first + 4.5}] $bottom_end 0.3]
    dict lappend wires taps [list $top lower $xt] [list $bottom lower $xb]
}

# ---------------------------------------------------------------- channels
# The height of every net's track in each channel, by channel and net.
proc tandem::layout::heights {plan} {
    variable track_pitch
    variable margin
    set heights [dict create]
    foreach channel {lower upper} {
        lassign [dict get $plan channels $channel] base
        set k 0
        foreach net [dict get $plan $channel] {
            dict set heights $channel $net [expr {$base + $margin + $k * $track_pitch}]
            incr k
        }
    }
    return $heights
}

# The end of a drop of NET into CHANNEL from above or below: 0.19 um past
# its track, so that the via's cut has its overlap.
proc tandem::layout::track_end {heights channel net side} {
    if {![dict exists $heights $channel $net]} {
        tandem::fail "layout: $net drops into the $channel channel, which has no track for it"
    }
    set y [dict get $heights $channel $net]
    expr {$side eq "above" ? $y - 0.19 : $y + 0.19}
}

# The tracks of each channel, one a net on metal4 from its leftmost to its
# rightmost tap, a via at each tap, and a metal3 trunk at the right for each
# net of both channels.
proc tandem::layout::channel_wires {wiresName plan heights right} {
    variable track_width
    variable m3_wide
    upvar 1 $wiresName wires

    # trunks at the right, one lane a net of both channels
    set lane [expr {$right + 2.0}]
    foreach net [dict get $plan both] {
        set y1 [expr {[dict get $heights lower $net] - 0.19}]
        set y2 [expr {[dict get $heights upper $net] + 0.19}]
        dict lappend wires rects [list metal3 [expr {$lane - $m3_wide / 2.0}] $y1 [expr {$lane + $m3_wide / 2.0}] $y2]
        dict lappend wires verticals [list $net $lane $y1 $y2]
        dict lappend wires taps [list $net lower $lane] [list $net upper $lane]
        set lane [expr {$lane + 1.0}]
    }

    # tracks and their vias
    set spans [dict create]
    foreach tap [dict get $wires taps] {
        lassign $tap net channel x
        if {![dict exists $heights $channel $net]} {
            tandem::fail "layout: $net taps the $channel channel, which has no track for it"
        }
        set y [dict get $heights $channel $net]
        dict lappend wires rects [via_at via3 $x $y]
        dict lappend spans [list $channel $net] $x
    }
    dict for {key xs} $spans {
        lassign $key channel net
        set y [dict get $heights $channel $net]
        set rect [list metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $track_width / 2.0}] \
                      [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track_width / 2.0}]]
        dict lappend wires rects $rect
        dict lappend wires labels [concat $net $rect]
    }
}

# Every wire of the plan: {rects labels}.
proc tandem::layout::wire {plan instances} {
    set wires [wiring]
    set placements [dict get $plan placements]
    set groups [dict get $plan groups]
    set heights [heights $plan]

    # capacitors first, whose drops have no choice of place
    dict for {key group} [dict get $groups cap] {
        cap_wires wires $placements $group $heights
    }
    set chain [concat {*}[dict values [dict get $groups chain]] {*}[dict values [dict get $groups limiter]]]
    chain_wires wires [devices $placements $instances] [outer_nets $chain $instances] $heights
    lassign [dict get $plan rows] upper_row lower_row
    foreach key $lower_row {
        set group [dict get $groups divider $key]
        divider_wires wires $placements $group [outer_nets $group $instances] lower $heights
    }
    foreach key $upper_row {
        set group [dict get $groups divider $key]
        divider_wires wires $placements $group [outer_nets $group $instances] upper $heights
    }
    set right 0.0
    foreach placement $placements {
        set right [expr {max($right, [lindex [placed_box $placement] 2])}]
    }
    channel_wires wires $plan $heights $right
    return [list [dict get $wires rects] [dict get $wires labels]]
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

# The bounding box of every placement and rect, {x1 y1 x2 y2}, and its area
# in um2.
proc tandem::layout::extent {placements {rects {}}} {
    if {[llength $placements] == 0} {
        tandem::fail "layout: nothing is placed"
    }
    set boxes [concat [lmap placement $placements {placed_box $placement}] [lmap rect $rects {lrange $rect 1 4}]]
    set extent [lindex $boxes 0]
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        lassign $extent a c d e
        set extent [list [expr {min($a, $x1)}] [expr {min($c, $y1)}] [expr {max($d, $x2)}] [expr {max($e, $y2)}]]
    }
    lassign $extent x1 y1 x2 y2
    return [list $extent [expr {($x2 - $x1) * ($y2 - $y1)}]]
}

# ---------------------------------------------------------------- magic
# The Magic Tcl script that places every instance in the top cell, paints
# the wires, labels every net and the ports, and saves it to PATH.
proc tandem::layout::script {placements cells path {rects {}} {labels {}}} {
    variable ports
    set lines [list "drc off" "units microns" "snap internal" "addpath $cells" "load rectifier" \
                   "select top cell" "erase *"]
    foreach placement $placements {
        lassign $placement name cell x y
        lappend lines "box ${x}um ${y}um ${x}um ${y}um" "getcell $cell" "identify $name"
    }
    lappend lines "select clear"
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        lappend lines [format "box %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2] "paint $layer"
    }
    set done {}
    foreach label $labels {
        lassign $label net layer x1 y1 x2 y2
        if {$net in $ports} {
            if {$net in $done} {
                continue
            }
            lappend done $net
        }
        lappend lines [format "box %.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2] "label $net c $layer"
        if {$net in $ports} {
            lappend lines "port make [expr {[lsearch $ports $net] + 1}]"
        }
    }

    # Magic's full rules on the top cell, as the leaf cells' drawing runs them
    lappend lines "select clear" "drc style drc(full)" "drc on" "select top cell" "drc check" "drc catchup" \
        {puts "tiler: drc [drc list count total]"} \
        {foreach {why boxes} [drc listall why] {puts "tiler: [llength $boxes] x $why at [lindex $boxes 0]"}} \
        "select clear" "save $path" "quit -noprompt"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- picture
# The floorplan drawn from the written cell at MAG as an SVG: every
# instance's box coloured by its cell and the top cell's metal3 and metal4.
namespace eval tandem::layout {
    variable colours {
        mim_unit #9ecae1 rect_stage_p #fdae6b rect_stage_p_l050 #fdae6b rect_stage_n #fd8d3c
        lim_stage_p #e6550d div_seg #a1d99b div_seg_stack #74c476 div_seg_long #31a354
    }
    variable wire_colours {metal3 #756bb1 metal4 #de2d26}
    variable pixels 3.0
}

proc tandem::layout::svg {mag} {
    variable colours
    variable wire_colours
    variable pixels
    set text [tandem::read_file $mag]
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / double($denominator)}]
    }
    set shapes {}
    set layer ""
    set cell ""
    set offset {0 0}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^use (\S+)} $line -> cell]} {
            set layer ""
            continue
        }
        if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> dx dy]} {
            set offset [list $dx $dy]
            continue
        }
        if {[regexp {^transform } $line]} {
            tandem::fail "layout: [tandem::shown $mag] holds a rotated or mirrored instance, which the picture does not draw"
        }
        if {$cell ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lassign $offset dx dy
            set colour [expr {[dict exists $colours $cell] ? [dict get $colours $cell] : "#bdbdbd"}]
            lappend shapes [list $colour [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            set cell ""
            continue
        }
        if {[dict exists $wire_colours $layer] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend shapes [list [dict get $wire_colours $layer] $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $shapes] == 0} {
        tandem::fail "layout: [tandem::shown $mag] has nothing to draw"
    }
    set left Inf
    set bottom Inf
    set right -Inf
    set top -Inf
    foreach shape $shapes {
        lassign $shape colour x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    set scale [expr {$unit * $pixels}]
    set width [expr {($right - $left) * $scale}]
    set height [expr {($top - $bottom) * $scale}]
    set lines [list {<?xml version="1.0" encoding="UTF-8"?>} \
        "<!-- floorplan.svg   written by tandem-sizer layout from build/mag/rectifier.mag -->" \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="0 0 %.1f %.1f">} \
             $width [expr {$height + 24}] $width [expr {$height + 24}]] \
        [format {<rect x="0" y="0" width="%.1f" height="%.1f" fill="white"/>} $width [expr {$height + 24}]]]
    foreach shape $shapes {
        lassign $shape colour x1 y1 x2 y2
        lappend lines [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s"/>} \
                           [expr {($x1 - $left) * $scale}] [expr {($top - $y2) * $scale}] \
                           [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] $colour]
    }
    set extent_x [expr {($right - $left) * $unit}]
    set extent_y [expr {($top - $bottom) * $unit}]
    lappend lines [format {<text x="4" y="%.1f" font-family="sans-serif" font-size="14">rectifier %.2f um by %.2f um, %.1f um2 (cells and metal3, metal4 of the top cell)</text>} \
                       [expr {$height + 18}] $extent_x $extent_y [expr {$extent_x * $extent_y}]] "</svg>"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- labels
# The nets of the subcircuit rectifier in the netlist TEXT, in the order
# they first appear, WHAT naming the text in a failure. The subcircuit
# holds X lines (nets, a cell or model, then parameters) and C and R lines
# (two nets and a value). Other subcircuits are passed over.
proc tandem::layout::subcircuit_nets {text what} {
    set state outside
    set found 0
    set nets [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$state eq "outside" && $first eq ".subckt" && [llength $words] >= 2} {
            set state [expr {[lindex $words 1] eq "rectifier" ? "rectifier" : "other"}]
            if {$state eq "rectifier"} {
                if {$found} {
                    tandem::fail "layout: $what has two subcircuits rectifier"
                }
                set found 1
                foreach net [lrange $words 2 end] {
                    dict set nets $net 1
                }
            }
            continue
        }
        if {$state ne "outside" && $first eq ".ends"} {
            set state outside
            continue
        }
        if {$state eq "other" || ($state eq "outside" && $first eq ".end")} {
            continue
        }

        # an element line of the rectifier, its parameters last
        set split [lsearch -glob $words *=*]
        if {$split < 0} {
            set split [llength $words]
        }
        set head [lrange $words 0 [expr {$split - 1}]]
        set loose [lsearch -not -regexp [lrange $words $split end] {^[^=]+=[^=]+$}]
        set kind [string index $first 0]
        set terminals {}
        if {$state eq "rectifier" && $loose < 0} {
            if {$kind eq "x" && [llength $head] >= 3} {
                set terminals [lrange $head 1 end-1]
            } elseif {$kind in {c r} && [llength $head] == 4
                      && [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$} [lindex $head 3]]} {
                set terminals [lrange $head 1 2]
            }
        }
        if {[llength $terminals] == 0} {
            tandem::fail "layout: $what holds '[join $words]', which is not an element line of the subcircuit rectifier"
        }
        foreach net $terminals {
            dict set nets $net 1
        }
    }
    if {!$found} {
        tandem::fail "layout: $what has no subcircuit rectifier"
    }
    if {$state eq "rectifier"} {
        tandem::fail "layout: $what has no .ends to its subcircuit rectifier"
    }
    dict keys $nets
}

# The labels of a tiled layout: every net of the record's netlist EXPECTED
# must appear by name in the extracted netlist EXTRACTED, and no other net
# may, because Magic names a net without a label after a leaf cell's pin or
# by its position. Returns the count of nets compared.
proc tandem::layout::check_labels {extracted expected} {
    set found [subcircuit_nets $extracted "the extracted netlist"]
    set named [subcircuit_nets $expected "the record's netlist"]
    foreach net $named {
        if {$net ni $found} {
            tandem::fail "layout: the extracted netlist lacks the net $net, which the record's netlist names"
        }
    }
    foreach net $found {
        if {$net ni $named} {
            tandem::fail "layout: the extracted netlist has the net $net, which the record's netlist lacks"
        }
    }
    llength $named
}

proc tandem::layout::main {design build} {
    set path [file join $build record [dict get $design name].tcl]
    set record [tandem::record::parse $path]
    if {![dict exists $record divider]} {
        tandem::fail "layout: [tandem::shown $path] has no divider lines"
    }
    set instances [instances [tandem::netlist::rectifier $record]]
    set plan [plan $instances]
    set placements [dict get $plan placements]
    check $placements
    lassign [wire $plan $instances] rects labels
    lassign [extent $placements $rects] box area
    set folder [file normalize [file join $build mag]]
    file mkdir $folder
    set output [file join $folder rectifier.mag]
    file delete $output
    set tiler [file join $folder tiler.tcl]
    tandem::write_file $tiler [script $placements [file join $tandem::root cells] $output $rects $labels]
    set rc [file join $::env(PDK_ROOT) [dict get $design kit] libs.tech magic [dict get $design kit].magicrc]
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $tiler </dev/null >& tiler.log} message]
    cd $here
    if {$code || ![file exists $output]} {
        tandem::fail "layout: magic did not write [tandem::shown $output] ([tandem::shown $folder]/tiler.log)"
    }
    set picture [file join $build plots floorplan.svg]
    tandem::write_file $picture [svg $output]
    puts stderr "layout: [tandem::shown $output], [llength $placements] instances, [tandem::shown $picture]"
    lassign $box x1 y1 x2 y2
    puts [format "layout.width_um = %.2f" [expr {$x2 - $x1}]]
    puts [format "layout.height_um = %.2f" [expr {$y2 - $y1}]]
    puts [format "layout.area_um2 = %.1f" $area]
}
