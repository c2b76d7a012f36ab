# ============================================================================
# rectifier_sim.test   the rectifier's steady state at -20 dBm in ngspice
# ============================================================================
# The power-step bench's steady state moved to -20 dBm failed at ss_cold in
# a trial's operating point and had not converged at ff_hot after 898
# trials, before the taps became Newton states with columns of their own
# and the other divider nodes were held fixed through each solve. Both
# cases run here on the netlist of the build under an ideal drive, cold
# from the record, as the benches start.
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set design [tandem::design::read designs/rect915_1meg.tcl]
set context [tandem::match::context $design [file normalize build] 1]

proc cold_point {corner level} {
    set setup [tandem::match::setup $::context $corner [tandem::rectifier::ideal] 1meg]
    set id [tandem::rectifier::launch $setup [file join build tests rectifier_sim $corner]]
    try {
        set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] \
                       [tandem::rectifier::start $setup $level]]
    } finally {
        tandem::spice::stop $id
    }
    puts stderr [format "rectifier_sim: %s at %s dBm, output %.4g V, %d timepoints, %d iterations" \
                     $corner $level [dict get $point vout] [dict get $point timepoints] \
                     [dict get $point iterations]]
    return $point
}

# The chain takes the power asked of it, within the drive's tolerance.
foreach {name corner} {rectifier_sim-1 ss_cold rectifier_sim-2 ff_hot} {
    test $name "the steady state with the dividers at $corner and -20 dBm converges" -body {
        set point [cold_point $corner -20]
        list [expr {abs([dict get $point pin] / [tandem::power::watts -20] - 1.0) < 0.002}] \
            [expr {[dict get $point vout] > 0.5}]
    } -result {1 1}
}

# ---------------------------------------------------------------- starts
# One trial from the record's start at tt and -18 dBm under the ideal drive,
# by start sources and alter (the benches' way) and by .ic, alterparam and
# reset (the way before section 4.1 of the plan changed), each in an ngspice
# process of its own.
proc one_trial {setup folder state_scale} {
    set id [tandem::rectifier::launch $setup $folder]
    try {
        set start [tandem::rectifier::start $setup -18]
        set tandem::rectifier::levels($id) [dict get $start levels]
        set bench [tandem::rectifier::bench $setup $id [tandem::power::watts -18] $start]
        set values {}
        foreach scale $state_scale {
            lappend values [tandem::steady::measure $id $bench \
                                [lmap x [dict get $start state] {expr {$x * $scale}}]]
        }
    } finally {
        tandem::spice::stop $id
    }
    return $values
}

test rectifier_sim-3 {a trial by start sources agrees with one by .ic and reset from the same start} -body {
    set setup [tandem::match::setup $::context tt [tandem::rectifier::ideal] 1meg]
    set by_sources [lindex [one_trial $setup build/tests/rectifier_sim/sources 1.0] 0]
    set by_ic [lindex [one_trial [dict replace $setup starts ic] build/tests/rectifier_sim/ic 1.0] 0]
    set worst 0.0
    foreach a [dict get $by_sources changes] b [dict get $by_ic changes] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    set v [dict get $by_sources vout]
    puts stderr [format "rectifier_sim-3: output %.6f V by sources, %.6f V by .ic, largest change apart %.3g V" \
                     $v [dict get $by_ic vout] $worst]
    # within the method's tolerance: 1 mV on every node, 0.2 % or 1 mV on the output
    list [expr {$worst < 1e-3}] [expr {abs($v - [dict get $by_ic vout]) < max(0.002 * $v, 1e-3)}] \
        [dict get $by_sources timepoints] [dict get $by_ic timepoints]
} -result {1 1 98 98}

# A mismatch sample drawn at the circuit's reading stays the same sample
# across trials that alter their starts: the trial from the record's start,
# another start, and the first again give the same figures, and the sample
# is not the nominal device.
test rectifier_sim-4 {a mismatch sample stays the same sample across trials from the same start} -body {
    set setup [tandem::match::setup $::context tt [tandem::rectifier::ideal] 1meg]
    set header [file normalize build/tests/rectifier_sim/mismatch_tt.spice]
    tandem::write_file $header [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} \
                                    [tandem::read_file [dict get $setup header]]]
    lassign [one_trial [dict replace $setup header $header] build/tests/rectifier_sim/mismatch {1.0 1.05 1.0}] \
        first other again
    set nominal [lindex [one_trial $setup build/tests/rectifier_sim/nominal 1.0] 0]
    list [expr {[dict get $first vout] == [dict get $again vout]}] \
        [expr {[dict get $first changes] eq [dict get $again changes]}] \
        [expr {[dict get $first vout] != [dict get $other vout]}] \
        [expr {[dict get $first changes] ne [dict get $nominal changes]}]
} -result {1 1 1 1}

cleanupTests
