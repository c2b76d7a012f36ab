# ============================================================================
# divider.tcl   divider sizing from equation (1) and its prediction
# ============================================================================
# An element is {par COUNT}, COUNT div_seg cells in parallel, {stack
# COUNT}, COUNT div_seg_stack cells in series on one gate, which is the
# element's lower node, or {long COUNT}, COUNT div_seg_long cells in series
# on one gate. A divider is a list of elements from its drain node to vss,
# and its compensating element is the first for A to E and the last for F.
# A segment is a channel of the div_seg length, and a div_seg_long cell
# counts the segments that its length holds.

namespace eval tandem::divider {
    variable names    {A B C D E F}
    variable drains   {A n2 B n3 C n4 D n5 E n6}
    variable gates    {A g2 B g3 C g4 D g5 E g6 F g1}
    variable f_drains {n2 n4 n6}
    variable shapes {
        par   {1 2 3 4 6 8 12 16}
        stack {2 3 4 6}
        long  {1 2 3 4}
    }
    variable kinds {
        par   {cell div_seg       flavour pfet}
        stack {cell div_seg_stack flavour pfet}
        long  {cell div_seg_long  flavour pfet_long}
    }
    variable lower_limit 64
    variable powers      {-20 -12.5 -5}
    variable share       0.01
    variable floor       3e-14
    variable segments    300
    variable area        60000
    variable tolerance   0.01
    variable tau_level   -10
    variable per_decade  10
    variable decades     {-24 -5}
}

# ---------------------------------------------------------------- elements
proc tandem::divider::check_element {element} {
    variable kinds
    if {[llength $element] != 2 || [lindex $element 0] ni [dict keys $kinds]
        || ![tandem::number [lindex $element 1]] || [lindex $element 1] != round([lindex $element 1])
        || [lindex $element 1] < 1} {
        tandem::fail "divider: '$element' is not an element (par N, stack N or long N, N a whole number of at least 1)"
    }
}

proc tandem::divider::cells {element} {
    return [lindex $element 1]
}

# The segments of ELEMENT, with LENGTHS the segments of one cell by kind.
proc tandem::divider::segments {lengths element} {
    expr {[dict get $lengths [lindex $element 0]] * [lindex $element 1]}
}

# The fitted device of ELEMENT's cell among DEVICES, a dict by flavour.
proc tandem::divider::device {devices element} {
    variable kinds
    set flavour [dict get $kinds [lindex $element 0] flavour]
    if {![dict exists $devices $flavour]} {
        tandem::fail "divider: no device fit of $flavour for the element '$element'"
    }
    return [dict get $devices $flavour]
}

# The root of an increasing F above LOW where F reaches TARGET, or Inf
# past 20 V. The bracket grows from LOW, then the Illinois method runs on
# ln F, which is near a straight line in weak inversion.
proc tandem::divider::root {function target low} {
    set goal [expr {log($target)}]
    set low [expr {$low + 1e-12}]
    set value_low [gap $function $low $goal]
    if {$value_low >= 0} {
        return $low
    }
    set step 0.05
    set high [expr {$low + $step}]
    while {[set value_high [gap $function $high $goal]] < 0} {
        set low $high
        set value_low $value_high
        set step [expr {$step * 2.0}]
        set high [expr {$high + $step}]
        if {$high > 20.0} {
            return Inf
        }
    }
    set side 0
    for {set k 0} {$k < 200} {incr k} {
        if {$value_low < -1e200} {
            set middle [expr {0.5 * ($low + $high)}]
        } else {
            set middle [expr {$high - $value_high * ($high - $low) / ($value_high - $value_low)}]
        }
        set value [gap $function $middle $goal]
        if {abs($value) < 1e-11 || $high - $low < 1e-12} {
            return $middle
        }
        if {$value < 0} {
            set low $middle
            set value_low $value
            if {$side < 0} {
                set value_high [expr {0.5 * $value_high}]
            }
            set side -1
        } else {
            set high $middle
            set value_high $value
            if {$side > 0} {
                set value_low [expr {0.5 * $value_low}]
            }
            set side 1
        }
    }
    tandem::fail "divider: no drop found for $target A in 200 steps"
}

# ln F less GOAL. A current that rounds to zero counts as far below it.
proc tandem::divider::gap {function volts goal} {
    set current [{*}$function $volts]
    if {$current <= 0} {
        return -1e300
    }
    return [expr {log($current) - $goal}]
}

proc tandem::divider::diode {device temp volts} {
    tandem::equation1::all_region $device $temp $volts $volts
}

proc tandem::divider::stacked {device temp below volts} {
    tandem::equation1::all_region $device $temp $volts [expr {$volts - $below}]
}

# The drop of ELEMENT carrying CURRENT, with DEVICES the fitted devices by
# flavour.
proc tandem::divider::drop {devices temp element current} {
    lindex [inside $devices $temp $element $current] 0
}

# The voltage above the lower node of ELEMENT of its upper node and of each
# node inside a stack, from the top down. A stack is solved from its lowest
# segment up, each segment's gate on the element's lower node.
proc tandem::divider::inside {devices temp element current} {
    set device [device $devices $element]
    lassign $element kind count
    if {$kind eq "par"} {
        return [list [root [list tandem::divider::diode $device $temp] [expr {$current / $count}] 0.0]]
    }
    set below 0.0
    set nodes {}
    for {set k 0} {$k < $count && $below < Inf} {incr k} {
        set below [root [list tandem::divider::stacked $device $temp $below] $current $below]
        lappend nodes $below
    }
    return [lreverse $nodes]
}

# ---------------------------------------------------------------- divider
# The current and element drops of ELEMENTS across DRAIN volts, by
# bisection in ln(I). Equal elements are solved once.
proc tandem::divider::solve {devices temp elements drain} {
    if {![tandem::number $drain] || $drain <= 0} {
        tandem::fail "divider: no operating point across a drain voltage of $drain V"
    }
    foreach element $elements {
        check_element $element
    }
    set low [expr {-30 * log(10)}]
    set high [expr {-4 * log(10)}]
    if {[total $devices $temp $elements [expr {exp($high)}]] < $drain} {
        tandem::fail "divider: more than 0.1 mA across $drain V"
    }
    while {$high - $low > 1e-7} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[total $devices $temp $elements [expr {exp($middle)}]] < $drain} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {exp(0.5 * ($low + $high))}]
    set drops {}
    set seen [dict create]
    foreach element $elements {
        if {![dict exists $seen $element]} {
            dict set seen $element [drop $devices $temp $element $current]
        }
        lappend drops [dict get $seen $element]
    }
    return [dict create current $current drops $drops]
}

proc tandem::divider::total {devices temp elements current} {
    set seen [dict create]
    set sum 0.0
    foreach element $elements {
        if {![dict exists $seen $element]} {
            dict set seen $element [drop $devices $temp $element $current]
        }
        set sum [expr {$sum + [dict get $seen $element]}]
    }
    return $sum
}

# The compensating element's index in a divider of NAME.
proc tandem::divider::compensating {name elements} {
    expr {$name eq "F" ? [llength $elements] - 1 : 0}
}

# The predicted compensation of divider NAME across DRAIN volts.
proc tandem::divider::predict {devices temp name elements drain} {
    set solution [solve $devices $temp $elements $drain]
    return [lindex [dict get $solution drops] [compensating $name $elements]]
}

# ---------------------------------------------------------------- tables
# The drop of every element shape on a grid of ln(I), one corner, for the
# search. The chosen dividers are solved again exactly.
proc tandem::divider::curves {devices temp} {
    variable shapes
    variable per_decade
    variable decades
    lassign $decades first last
    set grid {}
    for {set k [expr {$first * $per_decade}]} {$k <= $last * $per_decade} {incr k} {
        lappend grid [expr {$k * log(10) / $per_decade}]
    }
    set curves [dict create]
    dict for {kind counts} $shapes {
        foreach count $counts {
            set values {}
            set element [list $kind $count]
            foreach level $grid {
                lappend values [drop $devices $temp $element [expr {exp($level)}]]
            }
            dict set curves $element $values
        }
    }
    return [dict create grid $grid curves $curves]
}

# The compensation and ln(I) of a divider of one compensating element C and
# COUNT equal elements L across each of DRAINS, read off the curves.
proc tandem::divider::lookup {grid top lower count drains} {
    set sums [lmap a $top b $lower {expr {$a + $count * $b}}]
    set last [expr {[llength $sums] - 1}]
    set result {}
    foreach drain $drains {
        if {$drain <= [lindex $sums 0] || $drain >= [lindex $sums $last]} {
            return {}
        }
        set low 0
        set high $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $sums $middle] < $drain} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set s0 [lindex $sums $low]
        set t [expr {($drain - $s0) / ([lindex $sums $high] - $s0)}]
        set c0 [lindex $top $low]
        lappend result [expr {$c0 + $t * ([lindex $top $high] - $c0)}] \
            [expr {[lindex $grid $low] + $t * ([lindex $grid $high] - [lindex $grid $low])}]
    }
    return $result
}

# ---------------------------------------------------------------- inputs
# The fitted device of every segment cell at CORNER as the fit record keeps
# it, to four digits, as a dict by flavour.
proc tandem::divider::segment_devices {fitted corner} {
    variable kinds
    set devices [dict create]
    foreach flavour [lsort -unique [lmap {kind data} $kinds {dict get $data flavour}]] {
        if {![dict exists $fitted $corner $flavour]} {
            tandem::fail "divider: the device fit at $corner has no $flavour"
        }
        set device [dict get $fitted $corner $flavour]
        foreach field {n vth mu cox w l} {
            dict set device $field [tandem::sig4 [dict get $device $field]]
        }
        dict set devices $flavour $device
    }
    return $devices
}

# The segments of one cell of each kind: its length over that of a
# div_seg, which must be a whole number.
proc tandem::divider::lengths {devices} {
    variable kinds
    set unit [dict get $devices pfet l]
    set lengths [dict create]
    dict for {kind data} $kinds {
        set length [dict get $devices [dict get $data flavour] l]
        set ratio [expr {$length / double($unit)}]
        if {abs($ratio - round($ratio)) > 1e-6 || round($ratio) < 1} {
            tandem::fail "divider: the $kind cell's L of $length um is not a whole number of segments of $unit um"
        }
        dict set lengths $kind [expr {round($ratio)}]
    }
    return $lengths
}

# The node voltages with the limiter at each corner as a dict by power of
# dicts by node, from the record's limited lines.
proc tandem::divider::nodes {record corner} {
    if {![dict exists $record limited $corner]} {
        tandem::fail "divider: the record has no node voltages with the limiter at $corner"
    }
    set result [dict create]
    dict for {level values} [dict get $record limited $corner] {
        if {[llength $values] != 9} {
            tandem::fail "divider: the limited line at $corner $level dBm has [llength $values] values, 9 needed"
        }
        dict set result $level [dict create {*}[concat {*}[lmap node {n1 n2 n3 n4 n5 n6 n7 out} value [lrange $values 0 7] {list $node $value}]]]
    }
    return $result
}

# The powers of the drift, every whole dBm from pin_low to pin_high.
proc tandem::divider::levels {design} {
    set levels {}
    for {set level [expr {int([dict get $design pin_low_dbm])}]} {$level <= [dict get $design pin_high_dbm]} {incr level} {
        lappend levels $level
    }
    return $levels
}

# Until the match step fixes the match power, the band is read at the power
# of each corner's peak PCE with the limiter, inside the range.
proc tandem::divider::band_level {design record corner} {
    set peak [lindex [dict get $record limiter peak_$corner] 1]
    return [expr {int(max([dict get $design pin_low_dbm], min([dict get $design pin_high_dbm], $peak)))}]
}

proc tandem::divider::excess {value band} {
    lassign $band low high
    expr {max(0.0, $low - $value, $value - $high)}
}

# ---------------------------------------------------------------- search
proc tandem::divider::counts {} {
    variable lower_limit
    set counts {}
    foreach count {1 2 3 4 5 6 7 8 10 12 14 16 20 24 28 32 40 48 56 64} {
        if {$count <= $lower_limit} {
            lappend counts $count
        }
    }
    return $counts
}

# Every divider NAME of one compensating shape and COUNT equal lower
# elements of one shape, on each drain node it may take, as dicts with its
# drift (largest over the corners of the spread over the power levels), its
# band excess (largest over the corners), its current at the current corner
# and level, and its segments. SETUP is built by tandem::divider::setup.
proc tandem::divider::search {setup name} {
    variable shapes
    variable drains
    variable f_drains
    set options [expr {$name eq "F" ? $f_drains : [list [dict get $drains $name]]}]
    set band_name [expr {$name eq "F" ? "vcomp1_band" : "vcomp_band"}]
    set levels [dict get $setup levels]
    set lengths [dict get $setup lengths]
    set elements {}
    dict for {kind sizes} $shapes {
        foreach size $sizes {
            lappend elements [list $kind $size]
        }
    }
    set found {}
    foreach drain $options {
        set inputs [dict create]
        dict for {corner data} [dict get $setup corners] {
            set volts {}
            foreach level $levels {
                lappend volts [dict get $data nodes $level $drain]
            }
            dict set inputs $corner $volts
        }
        foreach top $elements {
            foreach lower $elements {
                foreach count [counts] {
                    set used [expr {[segments $lengths $top] + $count * [segments $lengths $lower]}]
                    if {$used > [dict get $setup segments]} {
                        continue
                    }
                    set drift 0.0
                    set excess 0.0
                    set current ""
                    set least Inf
                    set ok 1
                    dict for {corner data} [dict get $setup corners] {
                        set curves [dict get $data curves]
                        set values [lookup [dict get $curves grid] [dict get $curves curves $top] \
                                        [dict get $curves curves $lower] $count [dict get $inputs $corner]]
                        if {$values eq ""} {
                            set ok 0
                            break
                        }
                        set comps {}
                        foreach {comp level} $values {
                            lappend comps $comp
                            set least [expr {min($least, $level)}]
                        }
                        set drift [expr {max($drift, [tcl::mathfunc::max {*}$comps] - [tcl::mathfunc::min {*}$comps])}]
                        set at [lsearch -exact -real $levels [dict get $data band_level]]
                        set excess [expr {max($excess, [excess [lindex $comps $at] [dict get $data $band_name]])}]
                        if {$corner eq [dict get $setup current_corner]} {
                            set at [lsearch -exact -real $levels [dict get $setup current_level]]
                            set current [expr {exp([lindex $values [expr {2 * $at + 1}]])}]
                        }
                    }
                    if {$ok && exp($least) >= [dict get $setup floor]} {
                        lappend found [dict create name $name drain $drain top $top lower $lower count $count \
                                           segments $used transistors [expr {[cells $top] + $count * [cells $lower]}] \
                                           drift $drift excess $excess current $current least [expr {exp($least)}]]
                    }
                }
            }
        }
    }
    if {[llength $found] == 0} {
        tandem::fail [format "divider: no divider %s of the search carries at least %.4g A at every corner and power" \
                          $name [dict get $setup floor]]
    }
    return $found
}

# ---------------------------------------------------------------- choice
# The dividers of least band excess, then of least largest drift, that hold
# the current and segment limits together. The band excess is the largest
# distance of any compensation outside its corner's band. Where no set
# holds every band, the sets within TOLERANCE of the least excess are kept
# and the excess is reported. Of the sets of least drift the one of least
# current is chosen.
proc tandem::divider::choose {setup found} {
    variable tolerance
    set limit [dict get $setup current_limit]
    set segments [dict get $setup segments]

    # the least number of segments and the least current, each on its own
    set fewest 0
    set least 0.0
    dict for {name candidates} $found {
        incr fewest [tcl::mathfunc::min {*}[lmap c $candidates {dict get $c segments}]]
        set least [expr {$least + [tcl::mathfunc::min {*}[lmap c $candidates {dict get $c current}]]}]
    }
    if {$fewest > $segments} {
        tandem::fail "divider: the dividers need at least $fewest segments, more than the limit of $segments"
    }
    if {[pick $found excess Inf $segments $limit] eq ""} {
        tandem::fail [format "divider: the dividers draw at least %.4g A at %s dBm at %s, more than %.4g A, %s %% of the load current" \
                          $least [dict get $setup current_level] [dict get $setup current_corner] $limit \
                          [expr {100 * [dict get $setup share]}]]
    }

    set excess [least $found excess $segments $limit]
    set bound [expr {$excess > 0 ? $excess + $tolerance : 0.0}]
    set kept [dict map {name candidates} $found {
        lmap c $candidates {expr {[dict get $c excess] <= $bound ? $c : [continue]}}
    }]
    set drift [least $kept drift $segments $limit]
    return [pick $kept drift $drift $segments $limit]
}

# The least value of FIELD for which a set of candidates with FIELD at most
# that value holds the limits, by bisection over the values found.
proc tandem::divider::least {found field segments limit} {
    set values {}
    dict for {name candidates} $found {
        lappend values {*}[lmap c $candidates {dict get $c $field}]
    }
    set values [lsort -real -unique $values]
    set low -1
    set high [expr {[llength $values] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[pick $found $field [lindex $values $middle] $segments $limit] eq ""} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [lindex $values $high]
}

# One candidate a divider with FIELD at most BOUND, within SEGMENTS and
# CURRENT, of the least total current; empty when none fits.
proc tandem::divider::pick {found field bound segments current} {
    set states [dict create 0 [list 0.0 {}]]
    dict for {name kept} $found {
        # the least current for each segment count, then the Pareto front
        set best [dict create]
        foreach c $kept {
            if {[dict get $c $field] > $bound} {
                continue
            }
            set used [dict get $c segments]
            if {![dict exists $best $used] || [dict get $c current] < [dict get [dict get $best $used] current]} {
                dict set best $used $c
            }
        }
        set front {}
        set floor Inf
        foreach used [lsort -integer [dict keys $best]] {
            set c [dict get $best $used]
            if {[dict get $c current] < $floor} {
                lappend front $c
                set floor [dict get $c current]
            }
        }
        set next [dict create]
        dict for {used state} $states {
            lassign $state total picks
            foreach c $front {
                set count [expr {$used + [dict get $c segments]}]
                if {$count > $segments} {
                    break
                }
                set sum [expr {$total + [dict get $c current]}]
                if {![dict exists $next $count] || $sum < [lindex [dict get $next $count] 0]} {
                    dict set next $count [list $sum [concat $picks [list $c]]]
                }
            }
        }
        set states $next
    }
    set chosen ""
    dict for {used state} $states {
        if {[lindex $state 0] <= $current && ($chosen eq "" || [lindex $state 0] < [lindex $chosen 0])} {
            set chosen $state
        }
    }
    return [expr {$chosen eq "" ? "" : [lindex $chosen 1]}]
}

# The elements of a chosen candidate from its drain to vss.
proc tandem::divider::elements {candidate} {
    set lower [lrepeat [dict get $candidate count] [dict get $candidate lower]]
    if {[dict get $candidate name] eq "F"} {
        return [concat $lower [list [dict get $candidate top]]]
    }
    return [concat [list [dict get $candidate top]] $lower]
}

# ---------------------------------------------------------------- setup
# Everything the search reads, per corner: the fitted segment, its curves,
# the node voltages with the limiter, the bands and the band's power. The
# current limit is taken at the fast corner at the lowest power. LIMITS may
# replace the segment limit (segments) and the current share (share).
proc tandem::divider::setup {design record fitted {limits {}}} {
    variable segments
    variable share
    variable floor
    set limits [dict merge [dict create segments $segments share $share floor $floor] $limits]
    set levels [levels $design]
    set corners [dict create]
    set fast ""
    set lengths ""
    dict for {corner settings} [dict get $design corners] {
        set devices [segment_devices $fitted $corner]
        if {$lengths eq ""} {
            set lengths [lengths $devices]
        }
        set temp [dict get $settings temp]
        set nodes [nodes $record $corner]
        foreach level $levels {
            if {![dict exists $nodes $level]} {
                tandem::fail "divider: the record has no node voltages with the limiter at $corner $level dBm"
            }
        }
        set data [dict create devices $devices temp $temp nodes $nodes curves [curves $devices $temp] \
                      band_level [band_level $design $record $corner]]
        foreach band {vcomp_band vcomp1_band} {
            dict set data $band [lrange [dict get $record study $corner $band] 0 1]
        }
        dict set corners $corner $data
        if {$fast eq "" && [dict get $settings process] eq "ff"} {
            set fast $corner
        }
    }
    if {$fast eq ""} {
        tandem::fail "divider: the design has no ff corner for the current limit"
    }
    set level [lindex $levels 0]
    set load [expr {[dict get $corners $fast nodes $level out] / [dict get $design rload_ohm]}]
    return [dict create corners $corners levels $levels current_corner $fast current_level $level \
                lengths $lengths segments [dict get $limits segments] share [dict get $limits share] \
                floor [dict get $limits floor] \
                current_limit [expr {[dict get $limits share] * $load}]]
}

# ---------------------------------------------------------------- sizing
# The chosen dividers as a dict by name of their candidates, with the
# elements from drain to vss.
proc tandem::divider::size {setup} {
    variable names
    set found [dict create]
    foreach name $names {
        dict set found $name [search $setup $name]
    }
    set chosen [dict create]
    foreach candidate [choose $setup $found] {
        dict set candidate elements [elements $candidate]
        dict set chosen [dict get $candidate name] $candidate
    }
    return $chosen
}

# The exact figures of the chosen dividers at every corner: the
# compensation at every level, the current, the tap time constant at
# TAU_LEVEL with a tap of CAPACITANCE farad, and the tolerances that keep
# abstol and gmin times the drain a decade below the least divider current.
proc tandem::divider::evaluate {setup chosen capacitance} {
    variable tau_level
    set levels [lsort -real -unique [concat [dict get $setup levels] $tandem::record::proof_levels $tau_level]]
    set figures [dict create]
    dict for {corner data} [dict get $setup corners] {
        set devices [dict get $data devices]
        set temp [dict get $data temp]
        set least Inf
        set highest 0.0
        dict for {name candidate} $chosen {
            set elements [dict get $candidate elements]
            set index [compensating $name $elements]
            foreach level $levels {
                if {![dict exists $data nodes $level]} {
                    continue
                }
                set drain [dict get $data nodes $level [dict get $candidate drain]]
                set solution [solve $devices $temp $elements $drain]
                set current [dict get $solution current]
                dict set figures $corner $name $level [dict create \
                    comp [lindex [dict get $solution drops] $index] current $current drain $drain]
                set least [expr {min($least, $current)}]
                set highest [expr {max($highest, $drain)}]
                if {$level == $tau_level} {
                    dict set figures $corner $name tau [tau $devices $temp $elements $index $current $capacitance]
                }
            }
        }
        set abstol [format %.0e [expr {10 ** (floor(log10($least)) - 1)}]]
        set gmin [format %.0e [expr {10 ** floor(log10($abstol / $highest))}]]
        dict set figures $corner tolerance [list $gmin $abstol]
        dict set figures $corner least $least
    }
    return $figures
}

# The tap node's time constant: the tap capacitor over the small-signal
# conductance of the compensating element and of the rest of the divider in
# series.
proc tandem::divider::tau {devices temp elements index current capacitance} {
    set step 1e-3
    set resistance 0.0
    set own 0.0
    set seen [dict create]
    foreach element $elements k [lsearch -all [lrepeat [llength $elements] x] x] {
        if {![dict exists $seen $element]} {
            set low [drop $devices $temp $element $current]
            set high [drop $devices $temp $element [expr {$current * (1.0 + $step)}]]
            dict set seen $element [expr {($high - $low) / ($current * $step)}]
        }
        if {$k == $index} {
            set own [dict get $seen $element]
        } else {
            set resistance [expr {$resistance + [dict get $seen $element]}]
        }
    }
    return [expr {$capacitance / (1.0 / $own + 1.0 / $resistance)}]
}

# ---------------------------------------------------------------- area
namespace eval tandem::divider {
    variable mim_farad 0.25e-12
}

proc tandem::divider::cell_name {element} {
    variable kinds
    check_element $element
    dict get $kinds [lindex $element 0] cell
}

# The area left to the dividers: the area row less the chain with its
# capacitors, the limiter and the tap capacitors.
proc tandem::divider::room {record tap_units} {
    variable area
    variable names
    set limiter [expr {[lindex [dict get $record limiter levels] 0] * [lindex [dict get $record limiter units] 0]
                       * [tandem::chain::cell_area lim_stage_p]}]
    set taps [expr {[llength $names] * $tap_units * [tandem::chain::cell_area mim_unit]}]
    return [expr {$area - [lindex [dict get $record chain area_um2] 0] - $limiter - $taps}]
}

proc tandem::divider::used_area {chosen} {
    set sum 0.0
    dict for {name candidate} $chosen {
        foreach element [dict get $candidate elements] {
            set sum [expr {$sum + [cells $element] * [tandem::chain::cell_area [cell_name $element]]}]
        }
    }
    return $sum
}

# ---------------------------------------------------------------- step
# The sized dividers and their figures, from the record's partial lines and
# the fit. The tap capacitors take the coupling capacitors' unit count.
proc tandem::divider::run {design record fitted {limits {}}} {
    set setup [setup $design $record $fitted $limits]
    set chosen [size $setup]
    set tap_units [lindex [dict get $record chain mim_units] 0]
    set room [room $record $tap_units]
    set used [used_area $chosen]
    if {$used > $room} {
        tandem::fail [format "divider: the dividers take %.4g um2, more than the %.4g um2 the area row leaves them" \
                          $used $room]
    }
    set figures [evaluate $setup $chosen [expr {$tap_units * $tandem::divider::mim_farad}]]
    return [dict create setup $setup chosen $chosen figures $figures tap_units $tap_units \
                area $used room $room]
}

# The drift of each divider at each corner over the power levels, in V.
proc tandem::divider::drifts {result} {
    set drifts [dict create]
    dict for {corner data} [dict get $result setup corners] {
        dict for {name candidate} [dict get $result chosen] {
            set comps [lmap level [dict get $result setup levels] {
                dict get $result figures $corner $name $level comp}]
            dict set drifts $name $corner [expr {[tcl::mathfunc::max {*}$comps] - [tcl::mathfunc::min {*}$comps]}]
        }
    }
    return $drifts
}

proc tandem::divider::record_lines {design record fitted {limits {}}} {
    variable powers
    set result [run $design $record $fitted $limits]
    set setup [dict get $result setup]
    set figures [dict get $result figures]
    set drifts [drifts $result]
    set lines [list ""]
    set floor 0.0
    set cells 0
    set transistors 0
    set excess 0.0
    dict for {name candidate} [dict get $result chosen] {
        lassign [dict get $candidate lower] kind size
        lappend lines [format "divider %-8s %-18s %s" $name drain [dict get $candidate drain]]
        lappend lines [format "divider %-8s %-18s %s" $name compensating [dict get $candidate top]]
        lappend lines [format "divider %-8s %-18s %s %s %s" $name lower $kind $size [dict get $candidate count]]
        lappend lines [format "divider %-8s %-18s %s" $name segments [dict get $candidate segments]]
        lappend lines [format "divider %-8s %-18s %s" $name transistors [dict get $candidate transistors]]
        incr cells [dict get $candidate segments]
        incr transistors [dict get $candidate transistors]
        dict for {corner data} [dict get $setup corners] {
            set band_name [expr {$name eq "F" ? "vcomp1_band" : "vcomp_band"}]
            set comps [lmap level $powers {tandem::sig4 [dict get $figures $corner $name $level comp]}]
            lappend lines [format "divider %-8s %-18s %s" $name predicted_$corner $comps]
            set drift [dict get $drifts $name $corner]
            set floor [expr {max($floor, $drift)}]
            lappend lines [format "divider %-8s %-18s %s" $name drift_mv_$corner [tandem::sig4 [expr {1000 * $drift}]]]
            set at [dict get $data band_level]
            set comp [dict get $figures $corner $name $at comp]
            set band [dict get $data $band_name]
            set excess [expr {max($excess, [excess $comp $band])}]
            lappend lines [format "divider %-8s %-18s %s %s %s %s" $name band_$corner $at [tandem::sig4 $comp] \
                               {*}[lmap v $band {tandem::sig4 $v}]]
            lappend lines [format "divider %-8s %-18s %s" $name tau_us_$corner \
                               [tandem::sig4 [expr {1e6 * [dict get $figures $corner $name tau]}]]]
        }
    }
    dict for {corner data} [dict get $setup corners] {
        set level [dict get $setup current_level]
        set total 0.0
        dict for {name candidate} [dict get $result chosen] {
            set total [expr {$total + [dict get $figures $corner $name $level current]}]
        }
        lappend lines [format "divider %-8s %-18s %s" $corner current_a [tandem::sig4 $total]]
        lappend lines [format "divider %-8s %-18s %s" $corner least_current_a [tandem::sig4 [dict get $figures $corner least]]]
        lappend lines [format "divider %-8s %-18s %s" $corner gmin_abstol [dict get $figures $corner tolerance]]
    }
    lappend lines [format "divider %-8s %-18s %s" all drift_floor_mv [tandem::sig4 [expr {1000 * $floor}]]]
    lappend lines [format "divider %-8s %-18s %s" all band_excess_mv [tandem::sig4 [expr {1000 * $excess}]]]
    lappend lines [format "divider %-8s %-18s %s" all current_limit_a [tandem::sig4 [dict get $setup current_limit]]]
    lappend lines [format "divider %-8s %-18s %s" all segments $cells]
    lappend lines [format "divider %-8s %-18s %s" all transistors $transistors]
    lappend lines [format "divider %-8s %-18s %s" all area_um2 [tandem::sig4 [dict get $result area]]]
    lappend lines [format "divider %-8s %-18s %s" all tap_units [dict get $result tap_units]]
    return $lines
}

# The divider step's figures from a record: the drift floor, the current
# at each corner, the tap time constants at -10 dBm and the segment count.
proc tandem::divider::report {record} {
    variable names
    if {![dict exists $record divider all]} {
        tandem::fail "divider: the record has no divider lines"
    }
    set all [dict get $record divider all]
    puts "divider.drift_floor_mv = [lindex [dict get $all drift_floor_mv] 0]"
    puts "divider.band_excess_mv = [lindex [dict get $all band_excess_mv] 0]"
    puts "divider.segments = [lindex [dict get $all segments] 0]"
    puts "divider.transistors = [lindex [dict get $all transistors] 0]"
    dict for {corner values} [dict get $record divider] {
        if {$corner in $names || $corner eq "all"} {
            continue
        }
        puts "$corner.divider_current_a = [lindex [dict get $values current_a] 0]"
        foreach name $names {
            puts "$corner.tau_us_$name = [lindex [dict get $record divider $name tau_us_$corner] 0]"
        }
    }
}
