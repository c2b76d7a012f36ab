# ============================================================================
# step.test   the power step bench's margin
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ---------------------------------------------------------------- margin
test step-1 {the least margin of two unequal devices, in both orders} -body {
    set waves [dict create g2 {1.0 1.0} n2 {1.2 1.2} g3 {2.0 2.0} n3 {2.05 2.05}]
    list [tandem::step::margin {M2 {g2 n2} M3 {g3 n3}} $waves] \
        [tandem::step::margin {M3 {g3 n3} M2 {g2 n2}} $waves]
} -result {{49.99999999999982 M3} {49.99999999999982 M3}}

test step-2 {a gate above its cathode gives a negative margin} -body {
    format %.4g [lindex [tandem::step::margin {M4 {g4 n4}} [dict create g4 {1.1 1.3} n4 {1.0 1.0}]] 0]
} -result -200

test step-3 {a missing waveform and no device fail} -body {
    list [failure {tandem::step::margin {M2 {g2 n2}} [dict create g2 {1.0}]}] \
        [failure {tandem::step::margin {} {}}]
} -result {{1 {step: no waveform of n2}} {1 {step: no device to judge}}}

cleanupTests
