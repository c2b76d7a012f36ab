# ============================================================================
# power.test   available and delivered power against a hand calculation
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [scratch power]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- levels
test power-1 {-20 dBm is 10 uW and back} -body {
    list [near [tandem::power::watts -20] 1e-5 1e-12] [near [tandem::power::dbm 1e-5] -20 1e-12]
} -result {1 1}

test power-2 {no level for zero watts} -body {
    list [catch {tandem::power::dbm 0} message] $message
} -result {1 {power: 0 W has no level in dBm}}

# ---------------------------------------------------------------- hand calculation
# A source of 1 V open-circuit peak behind 50 ohm makes 1^2 / (8 x 50) =
# 2.5 mW available. A 50 ohm load takes all of it. A 150 ohm load carries
# 1 / 200 A peak and takes 0.5 x (1/200)^2 x 150 = 1.875 mW.
test power-3 {available power by hand} -body {
    list [near [tandem::power::available 1.0] 2.5e-3 1e-12] \
        [near [tandem::power::amplitude 2.5e-3] 1.0 1e-12]
} -result {1 1}

# The resistor is measured as a bench with no state nodes, so its powers
# come from the same last-period figures as the chain's.
proc delivered {rload} {
    set deck "[read_text tests/cases/power/resistive.sp].end\n"
    set id [tandem::spice::start $::folder/resistive $deck]
    set bench [dict create period [expr {1.0 / 915e6}] states {} input input \
                   source vsource output input rload $rload]
    tandem::spice::exchange $id "alterparam rload=$rload"
    set values [tandem::steady::measure $id $bench {}]
    tandem::spice::stop $id
    return [list [dict get $values pin] [dict get $values pload]]
}

test power-4 {delivered power into 50 ohm equals the available power} -body {
    lassign [delivered 50] input load
    list [near $input 2.5e-3 1e-4] [near $load 2.5e-3 1e-4]
} -result {1 1}

test power-5 {delivered power into 150 ohm by hand} -body {
    lassign [delivered 150] input load
    list [near $input 1.875e-3 1e-4] [near $load 1.875e-3 1e-4] \
        [near [tandem::power::pce $load [tandem::power::available 1.0]] 75.0 1e-4]
} -result {1 1 1}

test power-6 {no PCE for an input power of zero} -body {
    list [catch {tandem::power::pce 1e-6 0} message] $message
} -result {1 {power: no PCE for an input power of 0 W}}

cleanupTests
