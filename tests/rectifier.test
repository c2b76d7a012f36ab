# ============================================================================
# rectifier.test   the rectifier steady state's nets, balance and waveforms
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set device {n 1.416 vth 0.3042 mu 0.001701 cox 0.008163 w 0.42 l 1}
set constants [dict create 1 [tandem::equation1::constants $device 27]]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc small_devices {} {
    set record [tandem::record::parse tests/cases/netlist/record.tcl]
    set text [join [list [tandem::read_file cells/div_seg.spice] [tandem::read_file cells/div_seg_stack.spice] \
                        [tandem::read_file cells/div_seg_long.spice] \
                        [tandem::read_file cells/rect_stage_n.spice] [tandem::read_file cells/mim_unit.spice] \
                        [tandem::read_file cells/lim_stage_p.spice] \
                        [regsub -all rect_stage_p_l050 [tandem::read_file cells/rect_stage_p_l050.spice] rect_stage_p_l050] \
                        [tandem::netlist::rectifier $record] "xdut rf out 0 rectifier"] \n]
    tandem::stress::devices $text
}

# ---------------------------------------------------------------- nets
test rectifier-1 {every divider segment with its top, bottom and gate nets and its length} -body {
    set segments [tandem::rectifier::segments [small_devices]]
    list [llength $segments] [lindex $segments 0] [lsearch -inline -exact $segments {xdut.g2 xdut.a1_1 xdut.a2 1}] \
        [lsearch -all -inline -index 3 $segments 8]
} -result {23 {xdut.n2 xdut.g2 xdut.g2 1} {xdut.g2 xdut.a1_1 xdut.a2 1} {{xdut.g4 xdut.c1_1 0 8} {xdut.c1_1 0 0 8}}}

# An extracted netlist is flat and numbers its devices, so the nets tell a
# divider segment from a chain unit: M2, M7 and M8 run between neighbouring
# chain nodes, the limiter is no lvt device, and only X1 is a segment.
test rectifier-23 {divider segments of a flat netlist found by their nets, not their names} -body {
    tandem::rectifier::segments {
        {xdut.X0 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.n2 xdut.g2 xdut.n1 xdut.n2} {w 5 l 0.5}}
        {xdut.X1 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.g2 xdut.g2 xdut.n2 xdut.n2} {w 0.42 l 1}}
        {xdut.X2 fet_1v8 sky130_fd_pr__pfet_01v8 {xdut.l1 xdut.l1 out out} {w 5 l 0.5}}
        {xdut.X3 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.n7 xdut.n7 xdut.n6 xdut.n7} {w 5 l 0.5}}
        {xdut.X4 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {out out xdut.n7 out} {w 5 l 0.5}}
    }
} -result {{xdut.n2 xdut.g2 xdut.g2 1}}

test rectifier-21 {a divider segment without a length as a number fails} -body {
    failure {tandem::rectifier::segments {{xdut.xma0_1.xm1 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.g2 xdut.g2 xdut.n2 xdut.n2} {w 0.42 l 4u}}}}
} -result {1 {rectifier: the divider segment xdut.xma0_1.xm1 has no channel length as a number}}

test rectifier-22 {the model constants by length, and a length no fitted cell has} -body {
    set long [dict replace $device l 4]
    set devices [dict create pfet $device pfet_long $long]
    set result [tandem::rectifier::constants $devices 27 {{a b b 1} {b 0 0 4} {c 0 0 4}}]
    list [dict keys $result] [expr {[lindex [dict get $result 1] 0] / [lindex [dict get $result 4] 0]}] \
        [failure {tandem::rectifier::constants $devices 27 {{a b b 2}}}]
} -result {{1 4} 4.0 {1 {rectifier: no segment cell of the fit has the channel length 2 um of a divider segment}}}

test rectifier-2 {the inner nets leave out the chain and ground, and keep the taps} -body {
    set segments [tandem::rectifier::segments [small_devices]]
    set known {xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 xdut.n7 out 0}
    set inner [tandem::rectifier::inner $segments $known]
    list [llength $inner] [expr {"xdut.g2" in $inner}] [expr {"xdut.n2" in $inner}] [expr {"0" in $inner}]
} -result {14 1 0 0}

test rectifier-3 {a netlist without divider segments fails} -body {
    failure {tandem::rectifier::segments {{xdut.xm2_1.xm1 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {xdut.n2 xdut.g2 xdut.n1 xdut.n2}}}}
} -result {1 {rectifier: the netlist has no divider segment}}

# The limiter stack's inner nodes are the only nets that no divider, chain
# node or ground holds: the small record's two levels put l1 at half the
# output, and three levels put l1 and l2 at two and one thirds.
proc stack_known {devices} {
    set known {xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 xdut.n7 out 0 rf}
    concat $known [tandem::rectifier::inner [tandem::rectifier::segments $devices] $known]
}

proc level {name top bottom} {
    list $name fet_1v8 sky130_fd_pr__pfet_01v8 [list $bottom $bottom $top $top]
}

test rectifier-15 {the limiter stack of two levels starts its inner node at half the output} -body {
    set devices [small_devices]
    tandem::rectifier::stack $devices [stack_known $devices]
} -result {xdut.l1 0.5}

test rectifier-16 {three levels in either order of the netlist give two and one thirds} -body {
    set levels [list [level a out xdut.l1] [level b xdut.l1 xdut.l2] [level c xdut.l2 0]]
    list [tandem::rectifier::stack $levels {out 0}] [tandem::rectifier::stack [lreverse $levels] {out 0}]
} -result {{xdut.l1 0.6666666666666666 xdut.l2 0.3333333333333333} {xdut.l1 0.6666666666666666 xdut.l2 0.3333333333333333}}

test rectifier-17 {a string of levels that does not reach ground fails} -body {
    failure {tandem::rectifier::stack [list [level a out xdut.l1] [level b xdut.l1 xdut.l2]] {out 0}}
} -result {1 {rectifier: the nets xdut.l1, xdut.l2 are on no divider or chain node, and no single string of levels joins them from out to ground}}

test rectifier-18 {a free net off the string fails} -body {
    set devices [list [level a out xdut.l1] [level b xdut.l1 0] \
                     {xdut.m9 fet_1v8 sky130_fd_pr__nfet_01v8 {xdut.q xdut.l1 0 0}}]
    failure {tandem::rectifier::stack $devices {out 0}}
} -result {1 {rectifier: the net xdut.q is on no divider, chain node or limiter stack, so no start holds it}}

test rectifier-19 {two levels below one net are no single string and fail} -body {
    set devices [list [level a out xdut.l1] [level b out xdut.l2] [level c xdut.l1 0] [level d xdut.l2 0]]
    lindex [failure {tandem::rectifier::stack $devices {out 0}}] 0
} -result 1

test rectifier-20 {a rectifier with every net held has no stack starts} -body {
    tandem::rectifier::stack [list [level a out 0]] {out 0}
} -result {}

test rectifier-4 {parameter names of nets inside and outside the rectifier} -body {
    list [tandem::rectifier::param xdut.a1_1] [tandem::rectifier::param out] [tandem::rectifier::param xdut.g3]
} -result {va1_1 vout vg3}

# ---------------------------------------------------------------- inner balance
# Divider A of the small record from 1.2 V of drain, with no ripple, must
# come to the divider solve's levels from a straight line start.
test rectifier-5 {the inner balance without ripple agrees with the divider solve} -body {
    set elements [concat {{par 2}} [lrepeat 2 {stack 3}]]
    set lines [tandem::netlist::divider A $elements d g]
    set segments {}
    foreach line $lines {
        lassign $line name top bottom third
        lappend segments [list $top $bottom [expr {[string match *stack $line] ? $third : $bottom}] 1]
    }
    set nets [tandem::rectifier::inner $segments {d vss}]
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
    set result [tandem::rectifier::balance $constants \
                    [tandem::rectifier::groups $segments $nets] $waves $start]
    set compensation [expr {1.2 - [dict get $result g]}]
    set predicted [tandem::divider::predict [dict create pfet $device] 27 A $elements 1.2]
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
        set above 0.0
        foreach t $top {
            set above [expr {$above + [tandem::equation1::all_region $device 27 [expr {$t - $x}] [expr {$t - $x}]] / 30.0}]
        }
        set below [tandem::equation1::all_region $device 27 $x $x]
        if {$above > $below} {
            set low $x
        } else {
            set high $x
        }
    }
    return [list $top [expr {0.5 * ($low + $high)}]]
}

test rectifier-6 {the inner balance with ripple against a bisection, and the lift of the ripple} -body {
    lassign [middle 0.1] top expected
    lassign [middle 0.0] flat level
    set segments {{t m m 1} {m 0 0 1}}
    set waves [dict create t $top 0 [lrepeat 30 0.0] m [lrepeat 30 0.3]]
    set result [tandem::rectifier::balance $constants \
                    [tandem::rectifier::groups $segments m] $waves {m 0.3}]
    list [expr {abs([dict get $result m] - $expected) < 1e-6}] [expr {$expected > $level + 0.005}]
} -result {1 1}

test rectifier-7 {a net without a waveform fails} -body {
    failure {tandem::rectifier::balance $constants \
                 [tandem::rectifier::groups {{t m m 1} {m 0 0 1}} m] [dict create t [lrepeat 30 0.4]] {m 0.2}}
} -result {1 {rectifier: no waveform of m}}

test rectifier-8 {the waveforms of a period leave out its first sample, and ground is added} -body {
    tandem::rectifier::waves {a b} {{1 10} {2 20} {3 30}}
} -result {a {2 3} b {20 30} 0 {0.0 0.0}}


# ---------------------------------------------------------------- fundamental
# 30 samples of one period at 915 MHz, the end left out.
proc period {script} {
    set omega [expr {2.0 * acos(-1) * 915e6}]
    set samples {}
    for {set k 0} {$k < 30} {incr k} {
        set t [expr {$k / (30.0 * 915e6)}]
        lappend samples [list $t [apply [list {omega t} $script] $omega $t]]
    }
    return $samples
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# 0.5 sin(w t + 30 deg) has A cos(a) = 0.4330127 and A sin(a) = 0.25.
test rectifier-9 {the fundamental of a sine with a phase, by hand} -body {
    lassign [tandem::rectifier::fundamental [period {expr {0.5 * sin($omega * $t + acos(-1) / 6)}}] 915e6] re im
    list [near $re 0.4330127 1e-6] [near $im 0.25 1e-6]
} -result {1 1}

# A harmonic and a DC level leave the fundamental alone.
test rectifier-10 {DC and the second harmonic do not reach the fundamental} -body {
    lassign [tandem::rectifier::fundamental [period {
        expr {0.7 + 0.2 * sin($omega * $t) + 0.1 * cos(2 * $omega * $t)}}] 915e6] re im
    list [near $re 0.2 1e-9] [expr {abs($im) < 1e-12}]
} -result {1 1}

# 5 kohm in parallel with 0.2 pF: i = G v + C dv/dt for v = 0.3 sin(w t + 0.4),
# so G = 2e-4 S and B = w C = 1.1498229e-3 S.
test rectifier-11 {the admittance of 5 kohm and 0.2 pF from their waveforms} -body {
    set voltage [tandem::rectifier::fundamental [period {expr {0.3 * sin($omega * $t + 0.4)}}] 915e6]
    set current [tandem::rectifier::fundamental [period {
        expr {2e-4 * 0.3 * sin($omega * $t + 0.4) + 0.2e-12 * 0.3 * $omega * cos($omega * $t + 0.4)}}] 915e6]
    lassign [tandem::rectifier::admittance $voltage $current] g b
    list [near $g 2e-4 1e-9] [near $b 1.1498229e-3 1e-6]
} -result {1 1}

# An inductor's current lags: B is negative, and a current of the other
# sense gives a negative G.
test rectifier-12 {the sense of B and G} -body {
    set voltage {1.0 0.0}
    list [tandem::rectifier::admittance $voltage {0.0 -1e-3}] [tandem::rectifier::admittance $voltage {-2e-4 0.0}]
} -result {{0.0 -0.001} {-0.0002 0.0}}

test rectifier-13 {too few samples and no voltage fail} -body {
    list [failure {tandem::rectifier::fundamental {{0 0} {1 1} {2 0}} 915e6}] \
        [failure {tandem::rectifier::admittance {0.0 0.0} {1e-3 0.0}}]
} -result {{1 {rectifier: 3 samples are too few for a fundamental}} {1 {rectifier: no fundamental at rf}}}

# ---------------------------------------------------------------- record
# The match step replaces the record's match lines and keeps every other.
test rectifier-14 {a record's match lines replaced twice leave one set} -body {
    set folder [file join build tests rectifier]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder record.tcl]
    file copy tests/cases/netlist/record.tcl $path
    set before [tandem::record::parse $path]
    tandem::record::replace $path match {"match 1meg power_dbm -21 rp_ohm 1.2e4"}
    set record [tandem::record::replace $path match {"match 1meg power_dbm -18 rp_ohm 1.3e4" "match 500k power_dbm -15 rp_ohm 9000"}]
    set lines [llength [lsearch -all [split [tandem::read_file $path] \n] match*]]
    list $lines [dict get $record match 1meg] [expr {[dict get $record divider] eq [dict get $before divider]}]
} -result {2 {power_dbm -18 rp_ohm 1.3e4} 1}

# ---------------------------------------------------------------- form
# The hand values: x = pi/30 = 0.1047198, tan(x) = x + x^3/3 + 2x^5/15 +
# 17x^7/315 = 0.1051042, x/tan(x) = 0.996342; at 240 steps x/tan(x) is
# near 1 - x^2/3 - x^4/45 = 0.9999429.
test rectifier-15 {the warped form's factor at 30 and at 240 steps against the hand values} -body {
    set thirty [tandem::rectifier::form warped 915e6 30]
    set fine [tandem::rectifier::form warped 915e6 240]
    list [format %.6f [dict get $thirty factor]] [format %.7f [dict get $fine factor]] \
        [format %.4f [expr {[dict get $thirty drive_hz] / 1e6}]] \
        [expr {abs([dict get $thirty period] * [dict get $thirty drive_hz] - 1.0) < 1e-12}] \
        [dict get $thirty method] [dict get $thirty steps]
} -result {0.996342 0.9999429 911.6529 1 trap 30}

test rectifier-16 {the band form drives at the band} -body {
    set form [tandem::rectifier::form band 915e6 240]
    list [dict get $form factor] [dict get $form drive_hz] [dict get $form kind] [dict get $form method]
} -result {1.0 915000000.0 band trap}

test rectifier-17 {a step count of zero, too few or garbled, a bad band and an unknown form fail with one line} -body {
    list [failure {tandem::rectifier::form warped 915e6 0}] \
        [failure {tandem::rectifier::form warped 915e6 3}] \
        [failure {tandem::rectifier::form warped 915e6 3x}] \
        [failure {tandem::rectifier::form warped 0 30}] \
        [failure {tandem::rectifier::form nokit 915e6 30}]
} -result {{1 {rectifier: the step count '0' is not a whole number of at least 4 steps a period}} {1 {rectifier: the step count '3' is not a whole number of at least 4 steps a period}} {1 {rectifier: the step count '3x' is not a whole number of at least 4 steps a period}} {1 {rectifier: the band '0' is not a frequency above zero}} {1 {rectifier: the drive form 'nokit' is neither band nor warped}}}

test rectifier-18 {the form as a bench prints it} -body {
    tandem::rectifier::form_text [tandem::rectifier::form warped 915e6 30]
} -result {form warped, drive at 911.6529 MHz (the band 915 MHz times 0.996342), 30 steps a period, trapezoid rule}

test rectifier-19 {the drive's source lines run at the form's frequency, the L-section's reactance at the band} -body {
    set drive {kind source ohm 50 match {series_f 2.0e-13 shunt_h 8.8e-8}}
    set lines [tandem::rectifier::drive_lines $drive 915e6 911.6528e6 sources]
    list [lindex $lines 0] [format %.4f [tandem::rectifier::reactance $drive 915e6]]
} -result {{Vsource source 0 sin(0 0 911.6528e6 0 0 0)} 505.9221}

cleanupTests
