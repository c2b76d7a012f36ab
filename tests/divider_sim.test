# ============================================================================
# divider_sim.test   divider model against ngspice, tolerances, limits
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set design [tandem::design::read designs/rect915_1meg.tcl]
set record [tandem::record::parse designs/rect915_1meg/record.tcl]
set folder build/tests/divider_sim
file delete -force $folder
set fitted [tandem::fit::devices $design [dict keys [dict get $design corners]] $folder 3]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# One ngspice run of the divider ELEMENTS from node d to vss, its tap on g,
# at CORNER with TOLERANCE {gmin abstol}; BODY holds the analysis and prints.
proc divider_run {name corner elements tolerance body values} {
    global design folder
    set settings [dict get $design corners $corner]
    set root [file normalize .]
    set lines [list ".include $root/cells/div_seg.spice" ".include $root/cells/div_seg_stack.spice" \
                   ".include $root/cells/div_seg_long.spice" \
                   ".option gmin=[lindex $tolerance 0] abstol=[lindex $tolerance 1] itl1=$tandem::proof::iterations" "Vd d 0 1"]
    lappend lines ".subckt divider d g vss" {*}[tandem::netlist::divider A $elements d g] ".ends divider" \
        "Xdivider d g 0 divider" $body
    set run [dict create name $name folder [file normalize [file join $folder $name]] title $name \
                 header [tandem::ngspice::header [dict get $design library] $settings] \
                 temp [dict get $settings temp] body [join $lines \n] values $values tables {}]
    dict get [tandem::ngspice::run_all [list $run] 1] $name values
}

# ---------------------------------------------------------------- model against ngspice
# A divider of the search's kind: one segment on top of three stacks of
# sixteen, swept from 0.6 to 1.4 V of drain at tt.
test divider_sim-1 {the model's drift of one divider within 10 mV of an ngspice sweep} -body {
    set elements [concat {{par 1}} [lrepeat 3 {stack 16}]]
    set devices [tandem::divider::segment_devices $fitted tt]
    set temp [dict get $design corners tt temp]
    set model [expr {[tandem::divider::predict $devices $temp A $elements 1.4]
                     - [tandem::divider::predict $devices $temp A $elements 0.6]}]
    set values [divider_run sweep tt $elements {1e-15 1e-14} \
        [join {".control" "dc vd 0.6 1.4 0.1" "let comp = v(d) - v(g)"
               "let spread = vecmax(comp) - vecmin(comp)" "print spread" ".endc"} \n] spread]
    set simulated [dict get $values spread]
    puts "divider_sim-1: drift from 0.6 to 1.4 V, model [format %.4f $model] V, ngspice [format %.4f $simulated] V"
    list [expr {abs($model - $simulated) < 0.010}] [expr {$model > 0.02}]
} -result {1 1}

# ---------------------------------------------------------------- long cell
# One diode-connected div_seg_long at 1 pA at tt, just above the fit's
# weak-inversion stretch, against equation (1) with the drain term,
# I = I0 exp((V - Vth) / (n Vt)) (1 - exp(-V / Vt)), solved here by
# bisection with the fitted n, Vth and I0. The fit holds n to 2 %, which
# moves the drop by 2 % of its distance from Vth.
test divider_sim-9 {one div_seg_long's drop against the subthreshold law with the fitted n and I0} -body {
    set device [dict get [tandem::divider::segment_devices $fitted tt] pfet_long]
    set temp [dict get $design corners tt temp]
    set vt [tandem::equation1::thermal_voltage $temp]
    set prefactor [tandem::equation1::prefactor $device $temp]
    set current 1e-12
    set low 0.0
    set high 1.0
    for {set k 0} {$k < 60} {incr k} {
        set volts [expr {0.5 * ($low + $high)}]
        set law [expr {$prefactor * exp(($volts - [dict get $device vth]) / ([dict get $device n] * $vt))
                       * (1.0 - exp(-$volts / $vt))}]
        if {$law < $current} {
            set low $volts
        } else {
            set high $volts
        }
    }
    set run [dict create name long_drop folder [file normalize [file join $folder long_drop]] title long_drop \
                 header [tandem::ngspice::header [dict get $design library] [dict get $design corners tt]] \
                 temp $temp values drop tables {} body [join [list \
                     ".include [file normalize cells/div_seg_long.spice]" ".option gmin=1e-18 abstol=1e-18" \
                     "Iforce 0 top $current" "Xlong top 0 0 div_seg_long" \
                     ".control" "op" "let drop = v(top)" "print drop" ".endc"] \n]]
    set simulated [dict get [tandem::ngspice::run_all [list $run] 1] long_drop values drop]
    set allowed [expr {0.02 * abs($volts - [dict get $device vth])}]
    puts [format "divider_sim-9: div_seg_long at 1 pA, law %.5f V, ngspice %.5f V, allowed %.2f mV" \
              $volts $simulated [expr {1000 * $allowed}]]
    expr {abs($volts - $simulated) <= $allowed}
} -result 1

# The tolerance of doc/cells.md, section 5.4, for one div_seg_long against
# the stack of eight div_seg_stack that it replaces.
set long_tolerance 0.060

test divider_sim-10 {one div_seg_long against the stack of eight it replaces, 0.1 to 100 nA at every corner} -body {
    global long_tolerance
    set result {}
    set currents {100p 1n 10n 100n}
    foreach corner [dict keys [dict get $design corners]] {
        set settings [dict get $design corners $corner]
        set lines [list ".include [file normalize cells/div_seg_long.spice]" \
                       ".include [file normalize cells/div_seg_stack.spice]" ".option gmin=1e-18 abstol=1e-18" \
                       "Ilong 0 long 1n" "Xlong long 0 0 div_seg_long" "Istack 0 s0 1n"]
        for {set k 0} {$k < 8} {incr k} {
            set bottom [expr {$k == 7 ? 0 : "s[expr {$k + 1}]"}]
            lappend lines "Xstack$k s$k $bottom 0 div_seg_stack"
        }
        lappend lines ".control"
        foreach current $currents {
            lappend lines "alter ilong $current" "alter istack $current" "op" \
                "let difference_$current = v(long) - v(s0)" "print difference_$current"
        }
        lappend lines ".endc"
        set name long_stack_$corner
        set names [lmap current $currents {format difference_%s $current}]
        set run [dict create name $name folder [file normalize [file join $folder $name]] title $name \
                     header [tandem::ngspice::header [dict get $design library] $settings] \
                     temp [dict get $settings temp] values $names tables {} body [join $lines \n]]
        set values [dict get [tandem::ngspice::run_all [list $run] 1] $name values]
        set worst 0.0
        foreach key $names {
            set worst [expr {max($worst, abs([dict get $values $key]))}]
        }
        puts [format "divider_sim-10: %s, largest difference of long and stack from 0.1 to 100 nA %.2f mV" \
                  $corner [expr {1000 * $worst}]]
        lappend result [expr {$worst <= $long_tolerance}]
    }
    set result
} -result {1 1 1}

# ---------------------------------------------------------------- tolerances
test divider_sim-2 {divider A's operating point at ss_cold moves by less than 1 mV a decade lower} -body {
    set elements [tandem::netlist::record_elements A [dict get $record divider A]]
    lassign [dict get $record divider ss_cold gmin_abstol] gmin abstol
    set drain [lindex [dict get $record limited ss_cold -20] 1]
    set body [join [list ".control" "alter vd $drain" "op" "let tap = v(d) - v(g)" "print tap" ".endc"] \n]
    set first [dict get [divider_run record_tolerance ss_cold $elements [list $gmin $abstol] $body tap] tap]
    set second [dict get [divider_run decade_lower ss_cold $elements \
                              [list [expr {$gmin / 10}] [expr {$abstol / 10}]] $body tap] tap]
    puts "divider_sim-2: tap of A at $drain V, gmin $gmin abstol $abstol: [format %.6f $first] V,\
          a decade lower: [format %.6f $second] V"
    expr {abs($first - $second) < 1e-3}
} -result 1

test divider_sim-3 {the record's tolerances lie a decade below the least divider current at every corner} -body {
    set result {}
    foreach corner [dict keys [dict get $design corners]] {
        lassign [dict get $record divider $corner gmin_abstol] gmin abstol
        set least [lindex [dict get $record divider $corner least_current_a] 0]
        set highest 0.0
        dict for {level values} [dict get $record limited $corner] {
            set highest [expr {max($highest, [tcl::mathfunc::max {*}[lrange $values 0 6]])}]
        }
        lappend result [expr {$abstol <= $least / 10 && $gmin * $highest <= $least / 10}]
    }
    set result
} -result {1 1 1}

# A diode-connected segment at ss_cold leaks near 9 fA at low bias, which
# the element model leaves out; the current floor of the search stays at
# least three times above it.
test divider_sim-4 {the search's current floor lies three times above a segment's leakage at ss_cold} -body {
    set values [divider_run leakage ss_cold {{par 1}} {1e-20 1e-20} \
        [join {".control" "alter vd 0.05" "op" "let leak = -i(vd)" "print leak" ".endc"} \n] leak]
    set leak [dict get $values leak]
    puts "divider_sim-4: one div_seg at 50 mV at ss_cold carries [format %.4g $leak] A"
    expr {$leak > 0 && 3 * $leak <= $tandem::divider::floor}
} -result 1

# ---------------------------------------------------------------- limits
test divider_sim-5 {a segment limit of 10 stops the sizing with one line naming it} -body {
    failure {tandem::divider::run $design $record $fitted {segments 10}}
} -result {1 {divider: the dividers need at least 12 segments, more than the limit of 10}}

test divider_sim-6 {a current floor no divider reaches stops the sizing with one line naming it} -body {
    failure {tandem::divider::run $design $record $fitted {floor 1e-6}}
} -result {1 {divider: no divider A of the search carries at least 1e-06 A at every corner and power}}

# One corner is enough to check the search's least-current filter on a
# candidate it finds, with the floor just below and just above its least.
test divider_sim-8 {a candidate just above the least-current floor is kept, just below it is dropped} -body {
    set one [dict replace $design corners [dict create ff_hot [dict get $design corners ff_hot]]]
    set setup [tandem::divider::setup $one $record $fitted]
    set target [lindex [tandem::divider::search $setup A] 100]
    set key [dict filter $target key drain top lower count]
    set kept {}
    foreach scale {0.999 1.001} {
        dict set setup floor [expr {$scale * [dict get $target least]}]
        set found [tandem::divider::search $setup A]
        lappend kept [expr {[llength [lmap c $found {expr {[dict filter $c key drain top lower count] eq $key ? 1 : [continue]}}]] > 0}]
    }
    set kept
} -result {1 0}

test divider_sim-7 {the record without node voltages with the limiter stops the sizing} -body {
    failure {tandem::divider::run $design [dict remove $record limited] $fitted}
} -result {1 {divider: the record has no node voltages with the limiter at tt}}

cleanupTests
