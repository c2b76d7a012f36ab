# ============================================================================
# limiter.test   limiter netlist, onset, bounds and their checks
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# ---------------------------------------------------------------- netlist
test limiter-1 {three levels of two units, each well on its own source} -body {
    set text [tandem::limiter::netlist 3 2]
    list [regexp -all -line {^XL\d_\d } $text] [regexp -line {^XL1_1 top l1 l1 top lim_stage_p$} $text] \
        [regexp -line {^XL3_2 l2 bottom bottom l2 lim_stage_p$} $text] [regexp -nocase {\mm\s*=} $text]
} -result {6 1 1 0}

test limiter-2 {a level count of 0 or a fractional unit count fails} -body {
    list [failure {tandem::limiter::netlist 0 2}] [failure {tandem::limiter::netlist 3 2.5}]
} -result {{limiter: levels '0' is not a whole number of at least 1} {limiter: units '2.5' is not a whole number of at least 1}}

# ---------------------------------------------------------------- onset check
test limiter-3 {an onset just inside each bound passes} -body {
    list [tandem::limiter::inside 1.501 1.5 5.0] [tandem::limiter::inside 4.999 1.5 5.0]
} -result {1 1}

test limiter-4 {an onset just outside each bound fails} -body {
    list [tandem::limiter::inside 1.499 1.5 5.0] [tandem::limiter::inside 5.001 1.5 5.0]
} -result {0 0}

# ---------------------------------------------------------------- onset
# A stack of 1 uA/V^2 above 2 V meets a 1 MOhm load's V / R where
# (V - 2)^2 = V, at V = 4 by hand ((5 + sqrt(9)) / 2).
test limiter-5 {the onset where the stack draws the load's current} -body {
    set pairs {}
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 0.01}]
        lappend pairs [list $v [expr {$v > 2 ? 1e-6 * ($v - 2) ** 2 : 0.0}]]
    }
    format %.3f [tandem::limiter::onset $pairs 1e6]
} -result 4.000

test limiter-6 {a stack that never draws the load's current fails} -body {
    failure {tandem::limiter::onset {{0 0} {1 0} {2 1e-9}} 1e6}
} -result {limiter: the stack never draws the load's current on its sweep}

# ---------------------------------------------------------------- bounds
# Stress rising 0.35 V and 0.9 V a volt of output: the transistor rating is
# reached at 1.95 / 0.35 = 5.571 V and the capacitor's at 5 / 0.9 = 5.556 V.
test limiter-7 {the upper bound is the first rating reached, in either point order} -body {
    set points {{2 0.7 1.8} {4 1.4 3.6}}
    list [format %.3f [tandem::limiter::upper $points]] [format %.3f [tandem::limiter::upper [lreverse $points]]]
} -result {5.556 5.556}

# PCE reaches 35 % between 1 V (30 %) and 2 V (40 %), at 1.5 V. The window's
# lower edge is -35 dBm, so its top must reach -20 dBm, 10 uW, which
# 0.15 x 1 MOhm x 10 uW = 1.5 V^2 gives at 1.225 V. The bound is 1.5 V.
test limiter-8 {the lower bound by PCE and by window} -body {
    set rows {{-36 0.2 10} {-34 0.3 20} {-30 1.0 30} {-26 2.0 40} {-20 4.0 55}}
    format %.3f [tandem::limiter::lower $rows 1e6]
} -result 1.500

# ---------------------------------------------------------------- choice
# Two corners with bounds 1.5 to 5 V. The 3 x 2 stack has its onset 1 V
# above the lower bound and its held output 1.2 V below the upper one, so
# its margin is 1 V; the 2 x 2 stack's onset sits 0.2 V above the lower bound.
proc stack_rows {order} {
    set rows {
        {3 2 tt 2.5 1 1e-12 3.8 6e-5} {3 2 ff_hot 2.6 1 1e-11 3.7 6e-5}
        {2 2 tt 1.7 1 1e-10 2.6 9e-5} {2 2 ff_hot 1.8 1 5e-9 2.5 9e-5}
        {4 24 tt 3.5 1 1e-13 5.2 9e-5} {4 24 ff_hot 3.4 1 1e-12 5.1 9e-5}
    }
    return [expr {$order ? $rows : [lreverse $rows]}]
}
set bounds {tt {1.5 5.0} ff_hot {1.5 5.0}}

test limiter-11 {the stack with the widest margin is chosen, in both orders} -body {
    list [tandem::limiter::choose [tandem::limiter::evaluate [stack_rows 1] $bounds 1e6] $bounds] \
        [tandem::limiter::choose [tandem::limiter::evaluate [stack_rows 0] $bounds 1e6] $bounds]
} -result {{3 2} {3 2}}

test limiter-12 {a held output above the upper bound, or 10 nA at 1 V, is not valid} -body {
    set candidates [tandem::limiter::evaluate [stack_rows 1] $bounds 1e6]
    list [dict get $candidates {4 24} valid] [dict get $candidates {2 2} valid] \
        [dict get [tandem::limiter::evaluate {{2 2 tt 1.7 1 1.01e-8 2.6 9e-5}} {tt {1.5 5.0}} 1e6] {2 2} valid]
} -result {0 1 0}

test limiter-13 {no valid stack fails with one line} -body {
    failure {tandem::limiter::choose [tandem::limiter::evaluate {{4 24 tt 3.5 1 1e-13 5.2 9e-5}} {tt {1.5 5.0}} 1e6] {tt {1.5 5.0}}}
} -result {limiter: no stack of the grid holds every corner inside its bounds}

# ---------------------------------------------------------------- t90
# The step reaches 90 % of 1 V at RC ln 10 = 1 us x 2.302585 = 2.3026 us,
# about 690 steps of 3.33 ns, where the run must stop.
test limiter-9 {the 90 % crossing of an RC step against a hand calculation} -body {
    set folder [file normalize build/tests/limiter/rc]
    set handle [open tests/cases/limiter/rc_step.sp r]
    set deck [read $handle]
    close $handle
    set id [tandem::spice::start $folder $deck]
    set bench [dict create period 1e-7 states [list [dict create param amp node in kind drive]] \
                   input in source vstep output out rload 1e3]
    lassign [tandem::limiter::t90 $id $bench 1.0 1.0 100] t90 timepoints
    tandem::spice::stop $id
    list [expr {abs($t90 / 2.302585e-6 - 1.0) < 0.002}] [expr {$timepoints > 600 && $timepoints < 800}]
} -result {1 1}

test limiter-10 {an output that never reaches 90 % fails} -body {
    set folder [file normalize build/tests/limiter/short]
    set handle [open tests/cases/limiter/rc_step.sp r]
    set deck [read $handle]
    close $handle
    set id [tandem::spice::start $folder $deck]
    set bench [dict create period 1e-7 states [list [dict create param amp node in kind drive]] \
                   input in source vstep output out rload 1e3]
    set message [failure {tandem::limiter::t90 $id $bench 1.0 1.0 10}]
    tandem::spice::stop $id
    string match "ngspice reported: *" $message
} -result 1

cleanupTests
