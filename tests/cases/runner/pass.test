# ============================================================================
# pass.test   runner fixture, two passing cases
# ============================================================================
package require tcltest
namespace import ::tcltest::*

test runner_pass-1 {sum} -body { expr {1 + 1} } -result 2
test runner_pass-2 {string} -body { string length abc } -result 3

cleanupTests
