# ============================================================================
# equation1.test   equation (1) and its inverse against a hand calculation
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set device {n 1.4 vth 0.4 mu 0.0017 cox 8.165e-3 w 0.42 l 1}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# ---------------------------------------------------------------- hand calculation
# At 27 C, Vt = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV.
# I0 = 2 x 1.4 x 0.0017 x 8.165e-3 x 0.42 x 0.025865^2 = 1.0920e-8 A.
# At |Vgs| = 0.2 V, exp((0.2 - 0.4) / (1.4 x 0.025865)) = exp(-5.5232)
# = 3.9931e-3, so I = 4.3605e-11 A.
test equation1-1 {thermal voltage at 27 C} -body {
    near [tandem::equation1::thermal_voltage 27] 0.025865 1e-4
} -result 1

test equation1-2 {current at one bias} -body {
    near [tandem::equation1::current $device 27 0.2] 4.3605e-11 1e-4
} -result 1

test equation1-3 {gate voltage for the hand-calculated current} -body {
    set vgs [tandem::equation1::gate_voltage $device 27 4.3605e-11]
    expr {abs($vgs - 0.2) < 1e-5}
} -result 1

test equation1-4 {round trip over six decades} -body {
    set worst 0.0
    foreach current {1e-14 1e-12 1e-10 1e-8} {
        set vgs [tandem::equation1::gate_voltage $device -40 $current]
        set back [tandem::equation1::current $device -40 $vgs]
        set worst [expr {max($worst, abs($back / $current - 1.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test equation1-5 {one decade of current moves the gate by n Vt ln 10} -body {
    set low [tandem::equation1::gate_voltage $device 27 1e-10]
    set high [tandem::equation1::gate_voltage $device 27 1e-9]
    near [expr {$high - $low}] [expr {1.4 * 0.025865 * log(10)}] 1e-4
} -result 1

# ---------------------------------------------------------------- bad input
test equation1-6 {no gate voltage for a current of zero} -body {
    list [catch {tandem::equation1::gate_voltage $device 27 0} message] $message
} -result {1 {equation (1): no gate voltage for a current of 0 A}}

test equation1-7 {no gate voltage for a garbled current} -body {
    list [catch {tandem::equation1::gate_voltage $device 27 1e-9x} message] $message
} -result {1 {equation (1): no gate voltage for a current of 1e-9x A}}

cleanupTests
