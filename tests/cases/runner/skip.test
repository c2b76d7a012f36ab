# ============================================================================
# skip.test   runner fixture with a case skipped by constraint
# ============================================================================
package require tcltest
namespace import ::tcltest::*

test runner_skip-1 {passes} -body { expr {1} } -result 1
test runner_skip-2 {never runs} -constraints nothere -body { expr {1} } -result 1

cleanupTests
