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

cleanupTests
