# ============================================================================
# fail.test   runner fixture, one passing and one failing case
# ============================================================================
package require tcltest
namespace import ::tcltest::*

test runner_fail-1 {passes} -body { expr {2 * 2} } -result 4
test runner_fail-2 {fails on purpose} -body { expr {2 * 3} } -result 5

cleanupTests
