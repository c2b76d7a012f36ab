# ============================================================================
# runner.test   the test runner and its misses rows
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl

set cases tests/cases/runner

proc runner {pending args} {
    set command [list [info nameofexecutable] tests/all.tcl -pending $::cases/$pending]
    foreach file $args {
        lappend command $::cases/$file.test
    }
    lassign [run $command] code output
    return [list $code [last_line $output]]
}

# ---------------------------------------------------------------- verdicts
test runner-1 {passing files pass} -body {
    runner pending_none pass
} -result {0 {2 passed, 0 failed}}

test runner-2 {an unlisted failure fails the run} -body {
    runner pending_none pass fail
} -result {1 {3 passed, 1 failed}}

test runner-3 {a listed miss is reported and does not fail} -body {
    runner pending_fail fail pass
} -result {0 {3 passed, 0 failed}}

test runner-4 {a listed case that passes fails the run} -body {
    runner pending_stale pass fail
} -result {1 {3 passed, 2 failed}}

test runner-5 {a wildcard misses row excuses nothing} -body {
    runner pending_wild fail
} -result {1 {1 passed, 1 failed}}

# ---------------------------------------------------------------- broken input
test runner-6 {a file that stops before its summary fails} -body {
    runner pending_none crash
} -result {1 {0 passed, 1 failed}}

test runner-7 {a skipped case fails} -body {
    runner pending_none skip
} -result {1 {1 passed, 1 failed}}

test runner-8 {a garbled pending row stops the run} -body {
    runner pending_garbled pass
} -result {2 {all.tcl: tests/cases/runner/pending_garbled:1: a row needs a key and a reason}}

test runner-9 {a missing pending list stops the run} -body {
    runner pending_nothere pass
} -result {2 {all.tcl: cannot read the pending list tests/cases/runner/pending_nothere}}

test runner-10 {a missing test file fails} -body {
    runner pending_none pass nothere
} -result {1 {2 passed, 1 failed}}

cleanupTests
