# ============================================================================
# divider.test   element model, divider solve and the divider choice
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set device {n 1.4 vth 0.4 mu 0.0017 cox 8.165e-3 w 0.42 l 1}
set long {n 1.4 vth 0.4 mu 0.0017 cox 8.165e-3 w 0.42 l 8}
set devices [dict create pfet $device pfet_long $long]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ---------------------------------------------------------------- element model
# At 27 C, Vt = 25.865 mV and I0 = 1.0920e-8 A (equation1.test). At |Vgs| =
# |Vds| = 0.2 V, xf = (0.2 - 0.4) / (2 x 1.4 x 0.025865) = -2.76160 and xr =
# xf - 0.2 / (2 x 0.025865) = -6.62784. ln(1 + e^xf)^2 = 3.75455e-3 and
# ln(1 + e^xr)^2 = 1.74807e-6, so I = 1.0920e-8 x 3.75280e-3 = 4.0982e-11 A.
test divider-1 {all-region current at one bias against a hand calculation} -body {
    near [tandem::equation1::all_region $device 27 0.2 0.2] 4.0982e-11 1e-4
} -result 1

test divider-2 {all-region form within 1 % of equation (1) in weak inversion} -body {
    set errors {}
    foreach vgs {0.0 0.05} {
        set all [tandem::equation1::all_region $device 27 $vgs 1.0]
        set weak [tandem::equation1::current $device 27 $vgs]
        lappend errors [expr {abs($all / $weak - 1.0) < 0.01}]
    }
    set errors
} -result {1 1}

test divider-3 {all-region form leaves equation (1) by more than 1 % in moderate inversion} -body {
    set all [tandem::equation1::all_region $device 27 0.15 1.0]
    set weak [tandem::equation1::current $device 27 0.15]
    expr {abs($all / $weak - 1.0) > 0.01}
} -result 1

test divider-4 {a diode-connected segment carries the current of its drop} -body {
    set drop [tandem::divider::drop $devices 27 {par 1} 4.0982e-11]
    expr {abs($drop - 0.2) < 1e-5}
} -result 1

test divider-5 {two parallel segments drop at twice the current what one drops} -body {
    set one [tandem::divider::drop $devices 27 {par 1} 1e-10]
    set two [tandem::divider::drop $devices 27 {par 2} 2e-10]
    expr {abs($one - $two) < 1e-9}
} -result 1

test divider-6 {a stack of one is one segment, and a longer stack drops more} -body {
    set one [tandem::divider::drop $devices 27 {par 1} 1e-10]
    set stack [tandem::divider::drop $devices 27 {stack 1} 1e-10]
    set four [tandem::divider::drop $devices 27 {stack 4} 1e-10]
    list [expr {abs($one - $stack) < 1e-9}] [expr {$four > $one}]
} -result {1 1}

test divider-7 {the drops of a solved divider add up to its drain voltage} -body {
    set elements [concat {{par 2}} [lrepeat 3 {stack 4}]]
    set solution [tandem::divider::solve $devices 27 $elements 1.2]
    set sum 0.0
    foreach drop [dict get $solution drops] {
        set sum [expr {$sum + $drop}]
    }
    list [expr {abs($sum - 1.2) < 1e-5}] [llength [dict get $solution drops]]
} -result {1 4}

test divider-8 {divider F compensates with its last element, the others with their first} -body {
    set elements {{par 2} {stack 4} {stack 8}}
    set solution [tandem::divider::solve $devices 27 $elements 1.0]
    list [expr {[tandem::divider::predict $devices 27 A $elements 1.0] == [lindex [dict get $solution drops] 0]}] \
        [expr {[tandem::divider::predict $devices 27 F $elements 1.0] == [lindex [dict get $solution drops] 2]}]
} -result {1 1}

test divider-9 {a garbled element, a drain of zero and a garbled drain fail} -body {
    list [failure {tandem::divider::solve $devices 27 {{par 0}} 1.0}] \
        [failure {tandem::divider::solve $devices 27 {{ring 2}} 1.0}] \
        [failure {tandem::divider::solve $devices 27 {{par 1}} 0}] \
        [failure {tandem::divider::solve $devices 27 {{par 1}} 1.0x}]
} -result {{1 {divider: 'par 0' is not an element (par N, stack N or long N, N a whole number of at least 1)}} {1 {divider: 'ring 2' is not an element (par N, stack N or long N, N a whole number of at least 1)}} {1 {divider: no operating point across a drain voltage of 0 V}} {1 {divider: no operating point across a drain voltage of 1.0x V}}}

test divider-10 {the search's curves agree with the exact solve within 1 mV} -body {
    set curves [tandem::divider::curves $devices 27]
    set grid [dict get $curves grid]
    set values [tandem::divider::lookup $grid [dict get $curves curves {par 2}] \
                    [dict get $curves curves {long 2}] 3 {0.8 1.4}]
    set exact [list [tandem::divider::predict $devices 27 A [concat {{par 2}} [lrepeat 3 {long 2}]] 0.8] \
                   [tandem::divider::predict $devices 27 A [concat {{par 2}} [lrepeat 3 {long 2}]] 1.4]]
    list [expr {abs([lindex $values 0] - [lindex $exact 0]) < 1e-3}] \
        [expr {abs([lindex $values 2] - [lindex $exact 1]) < 1e-3}]
} -result {1 1}

# ---------------------------------------------------------------- long cells
# The long cell differs from a segment only in L, so with the same n and
# Vth its I0 is an eighth and it drops at I what a segment drops at 8 I.
test divider-21 {a long element of one cell drops what one segment drops at eight times the current} -body {
    set long_one [tandem::divider::drop $devices 27 {long 1} 1e-10]
    set segment [tandem::divider::drop $devices 27 {par 1} 8e-10]
    set two [tandem::divider::drop $devices 27 {long 2} 1e-10]
    list [expr {abs($long_one - $segment) < 1e-9}] [expr {$two > $long_one}]
} -result {1 1}

test divider-22 {a long cell counts eight segments and one transistor} -body {
    set lengths [tandem::divider::lengths $devices]
    list $lengths [tandem::divider::segments $lengths {long 2}] [tandem::divider::cells {long 2}] \
        [tandem::divider::segments $lengths {stack 3}] [tandem::divider::segments $lengths {par 4}]
} -result {{par 1 stack 1 long 8} 16 2 3 4}

test divider-23 {a long cell whose L is no whole number of segments, and a fit without it, fail} -body {
    set odd [dict replace $devices pfet_long [dict replace $long l 2.5]]
    list [failure {tandem::divider::lengths $odd}] \
        [failure {tandem::divider::drop [dict create pfet $device] 27 {long 1} 1e-10}] \
        [failure {tandem::divider::segment_devices [dict create tt [dict create pfet $device]] tt}]
} -result {{1 {divider: the long cell's L of 2.5 um is not a whole number of segments of 1 um}} {1 {divider: no device fit of pfet_long for the element 'long 1'}} {1 {divider: the device fit at tt has no pfet_long}}}

test divider-24 {each element kind names its cell, and a garbled one fails} -body {
    list [lmap element {{par 1} {stack 2} {long 3}} {tandem::divider::cell_name $element}] \
        [failure {tandem::divider::cell_name {long x}}]
} -result {{div_seg div_seg_stack div_seg_long} {1 {divider: 'long x' is not an element (par N, stack N or long N, N a whole number of at least 1)}}}

# A current that rounds to zero below 0.1 V, then rises 1 decade a 69 mV.
proc knee {volts} {
    expr {$volts < 0.1 ? 0.0 : 1e-9 * exp(($volts - 0.1) / 0.03)}
}

test divider-20 {the root finder starts from a current of zero and stops past 20 V} -body {
    list [format %.6f [tandem::divider::root knee 1e-7 0.0]] [tandem::divider::root knee 1e300 0.0]
} -result {0.238155 Inf}

# ---------------------------------------------------------------- choice
# Made-up candidates: two dividers, each with two candidates.
proc candidate {name drift excess current segments} {
    dict create name $name drain n2 top {par 1} lower {par 1} count 1 segments $segments \
        transistors $segments drift $drift excess $excess current $current
}

proc choice {found {segments 100} {limit 1e-9}} {
    set setup [dict create current_limit $limit segments $segments share 0.01 \
                   current_level -20 current_corner ff_hot]
    lmap c [tandem::divider::choose $setup $found] {dict get $c drift}
}

test divider-11 {the least drift is chosen, the two candidates in both orders} -body {
    set a1 [candidate A 0.05 0 1e-10 10]
    set a2 [candidate A 0.08 0 1e-10 10]
    set b1 [candidate B 0.03 0 1e-10 10]
    list [choice [dict create A [list $a1 $a2] B [list $b1]]] \
        [choice [dict create A [list $a2 $a1] B [list $b1]]]
} -result {{0.05 0.03} {0.05 0.03}}

test divider-12 {a candidate inside the band wins over a smaller drift outside it, in both orders} -body {
    set inside [candidate A 0.09 0 1e-10 10]
    set outside [candidate A 0.02 0.005 1e-10 10]
    list [choice [dict create A [list $inside $outside]]] [choice [dict create A [list $outside $inside]]]
} -result {0.09 0.09}

test divider-13 {where no candidate fits the band, the least excess within 10 mV is kept} -body {
    set near [candidate A 0.09 0.050 1e-10 10]
    set close [candidate A 0.04 0.059 1e-10 10]
    set far [candidate A 0.01 0.061 1e-10 10]
    list [choice [dict create A [list $near $close $far]]] [choice [dict create A [list $far $close $near]]]
} -result {0.04 0.04}

test divider-14 {the current limit just met and just missed} -body {
    set low [candidate A 0.09 0 0.99e-9 10]
    set high [candidate A 0.02 0 1.01e-9 10]
    list [choice [dict create A [list $low $high]]] [choice [dict create A [list $high $low]]]
} -result {0.09 0.09}

test divider-15 {the segment limit just met and just missed} -body {
    set few [candidate A 0.09 0 1e-10 50]
    set many [candidate A 0.02 0 1e-10 51]
    list [choice [dict create A [list $few $many]] 50] [choice [dict create A [list $many $few]] 50]
} -result {0.09 0.09}

test divider-16 {too few segments for any set fails with one line naming the limit} -body {
    failure {choice [dict create A [list [candidate A 0.05 0 1e-10 6]] B [list [candidate B 0.05 0 1e-10 6]]] 10}
} -result {1 {divider: the dividers need at least 12 segments, more than the limit of 10}}

test divider-17 {too much current for any set fails with one line naming the limit} -body {
    failure {choice [dict create A [list [candidate A 0.05 0 0.6e-9 6]] B [list [candidate B 0.05 0 0.6e-9 6]]]}
} -result {1 {divider: the dividers draw at least 1.2e-09 A at -20 dBm at ff_hot, more than 1e-09 A, 1.0 % of the load current}}

test divider-18 {the band excess of a value below, inside and above its band} -body {
    list [tandem::divider::excess 0.05 {0.1 0.2}] [tandem::divider::excess 0.15 {0.1 0.2}] \
        [tandem::divider::excess 0.26 {0.1 0.2}]
} -result {0.05 0.0 0.06}

# ---------------------------------------------------------------- sized dividers
# The sizing keeps the least band excess when no set of dividers holds every
# band, so the record's excess must be zero for the sizing to meet the plan.
test divider-19 {the sized dividers hold every compensation inside its corner's band} -body {
    set record [tandem::record::parse designs/rect915_1meg/record.tcl]
    lindex [dict get $record divider all band_excess_mv] 0
} -result 0

cleanupTests
