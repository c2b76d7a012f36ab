# ============================================================================
# crash.test   runner fixture that stops before its summary
# ============================================================================
package require tcltest
namespace import ::tcltest::*

test runner_crash-1 {passes} -body { expr {1} } -result 1
exit 3
