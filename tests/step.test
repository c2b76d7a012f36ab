# ============================================================================
# step.test   the power step bench's nets, inner balance and margin
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set device {n 1.416 vth 0.3042 mu 0.001701 cox 0.008163 w 0.42 l 1}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc small_devices {} {
    set record [tandem::record::parse tests/cases/netlist/record.tcl]
    set text [join [list [tandem::read_file cells/div_seg.spice] [tandem::read_file cells/div_seg_stack.spice] \
                        [tandem::read_file cells/rect_stage_n.spice] [tandem::read_file cells/mim_unit.spice] \
                        [tandem::read_file cells/lim_stage_p.spice] \
                        [regsub -all rect_stage_p_l050 [tandem::read_file cells/rect_stage_p_l050.spice] rect_stage_p_l050] \
                        [tandem::netlist::rectifier $record] "xdut rf out 0 rectifier"] \n]
    tandem::stress::devices $text
}

# ---------------------------------------------------------------- nets
test step-1 {every divider segment with its top, bottom and gate nets} -body {
    set segments [tandem::step::segments [small_devices]]
    list [llength $segments] [lindex $segments 0] [lsearch -inline -exact $segments {xdut.g2 xdut.a1_1 xdut.a2}]
} -result {22 {xdut.n2 xdut.g2 xdut.g2} {xdut.g2 xdut.a1_1 xdut.a2}}

test step-2 {the inner nets leave out the chain and ground, and keep the taps} -body {
    set segments [tandem::step::segments [small_devices]]
    set known {xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 xdut.n7 out 0}
    set inner [tandem::step::inner $segments $known]
    list [llength $inner] [expr {"xdut.g2" in $inner}] [expr {"xdut.n2" in $inner}] [expr {"0" in $inner}]
} -result {13 1 0 0}

test step-3 {a netlist without divider segments fails} -body {
    failure {tandem::step::segments {{xdut.xm2_1.xm1 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.n2 xdut.g2 xdut.n1 xdut.n2}}}}
} -result {1 {step: the netlist has no divider segment}}

test step-4 {parameter names of nets inside and outside the rectifier} -body {
    list [tandem::step::param xdut.a1_1] [tandem::step::param out] [tandem::step::param xdut.g3]
} -result {va1_1 vout vg3}

# ---------------------------------------------------------------- inner balance
# Divider A of the small record from 1.2 V of drain, with no ripple, must
# come to the divider solve's levels from a straight line start.
test step-5 {the inner balance without ripple agrees with the divider solve} -body {
    set elements [concat {{par 2}} [lrepeat 2 {stack 3}]]
    set lines [tandem::netlist::divider A $elements d g]
    set segments {}
    foreach line $lines {
        lassign $line name top bottom third
        lappend segments [list $top $bottom [expr {[string match *stack $line] ? $third : $bottom}]]
    }
    set nets [tandem::step::inner $segments {d vss}]
    set start [dict create]
    set k 0
    foreach net $nets {
        incr k
        dict set start $net [expr {1.2 * (1.0 - $k / double([llength $nets] + 1))}]
    }
    set waves [dict create d [lrepeat 30 1.2] vss [lrepeat 30 0.0]]
    dict for {net level} $start {
        dict set waves $net [lrepeat 30 $level]
    }
    set result [tandem::step::balance $device 27 $segments $waves $start]
    set compensation [expr {1.2 - [dict get $result g]}]
    set predicted [tandem::divider::predict $device 27 A $elements 1.2]
    expr {abs($compensation - $predicted) < 1e-5}
} -result 1

# Two diode-connected segments, the top one's upper net at 0.4 V with 0.1 V
# of sine, the lower one to ground. The middle level is found again by a
# bisection written here, and the ripple lifts it above its level without
# ripple, because the top segment's current grows faster than linearly.
proc middle {ripple} {
    global device
    set top [lmap k [lsearch -all [lrepeat 30 x] x] {expr {0.4 + $ripple * sin(2 * acos(-1) * $k / 30.0)}}]
    set low 0.0
    set high 0.4
    for {set k 0} {$k < 80} {incr k} {
        set x [expr {0.5 * ($low + $high)}]
        set above [tandem::step::average $device 27 $top [lrepeat 30 $x] [lrepeat 30 $x]]
        set below [tandem::equation1::all_region $device 27 $x $x]
        if {$above > $below} {
            set low $x
        } else {
            set high $x
        }
    }
    return [list $top [expr {0.5 * ($low + $high)}]]
}

test step-6 {the inner balance with ripple against a bisection, and the lift of the ripple} -body {
    lassign [middle 0.1] top expected
    lassign [middle 0.0] flat level
    set segments {{t m m} {m 0 0}}
    set waves [dict create t $top 0 [lrepeat 30 0.0] m [lrepeat 30 0.3]]
    set result [tandem::step::balance $device 27 $segments $waves {m 0.3}]
    list [expr {abs([dict get $result m] - $expected) < 1e-6}] [expr {$expected > $level + 0.005}]
} -result {1 1}

test step-7 {a net without a waveform fails} -body {
    failure {tandem::step::balance $device 27 {{t m m} {m 0 0}} [dict create t [lrepeat 30 0.4]] {m 0.2}}
} -result {1 {step: no waveform of m}}

# ---------------------------------------------------------------- margin
test step-8 {the least margin of two unequal devices, in both orders} -body {
    set waves [dict create g2 {1.0 1.0} n2 {1.2 1.2} g3 {2.0 2.0} n3 {2.05 2.05}]
    list [tandem::step::margin {M2 {g2 n2} M3 {g3 n3}} $waves] \
        [tandem::step::margin {M3 {g3 n3} M2 {g2 n2}} $waves]
} -result {{49.99999999999982 M3} {49.99999999999982 M3}}

test step-9 {a gate above its cathode gives a negative margin} -body {
    format %.4g [lindex [tandem::step::margin {M4 {g4 n4}} [dict create g4 {1.1 1.3} n4 {1.0 1.0}]] 0]
} -result -200

test step-10 {a missing waveform and no device fail} -body {
    list [failure {tandem::step::margin {M2 {g2 n2}} [dict create g2 {1.0}]}] \
        [failure {tandem::step::margin {} {}}]
} -result {{1 {step: no waveform of n2}} {1 {step: no device to judge}}}

test step-11 {the waveforms of a period leave out its first sample} -body {
    tandem::step::waves {a b} {{1 10} {2 20} {3 30}}
} -result {a {2 3} b {20 30}}

cleanupTests
