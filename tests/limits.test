# ============================================================================
# limits.test   rows of the locked specification read as data
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set cases tests/cases/limits

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ---------------------------------------------------------------- rows
test limits-1 {two rows with their keys, a table, a list and a trailing comment} -body {
    set rows [tandem::limits::rows $cases/two_rows.toml]
    list [dict keys $rows] [dict get $rows peak_pce at] [dict get $rows stress_mim corners] \
        [dict get $rows stress_mim stretch] [dict exists $rows tt]
} -result {{peak_pce stress_mim} {rload 1meg} {tt ff_hot} 1 0}

test limits-2 {a lower and an upper bound} -body {
    set rows [tandem::limits::rows $cases/two_rows.toml]
    list [tandem::limits::bound $rows peak_pce] [tandem::limits::bound $rows stress_mim]
} -result {{min 30} {max 5.0}}

test limits-3 {the locked file gives the bounds the match step reads} -body {
    set rows [tandem::limits::rows signoff/rectifier.limits.toml]
    list [tandem::limits::bound $rows peak_pce] [tandem::limits::bound $rows pce15_range] \
        [dict get $rows sensitivity_1v at pin_dbm]
} -result {{min 30} {min 12} -18}

# ---------------------------------------------------------------- failures
test limits-4 {a missing file fails} -body {
    failure {tandem::limits::rows $cases/none.toml}
} -result {1 {tests/cases/limits/none.toml: cannot read the limits file}}

test limits-5 {a line that is not a key and a value fails with its number} -body {
    failure {tandem::limits::rows $cases/garbled.toml}
} -result {1 {tests/cases/limits/garbled.toml:4: not a key and a value}}

test limits-6 {a value of another kind fails} -body {
    failure {tandem::limits::rows $cases/date.toml}
} -result {1 {tests/cases/limits/date.toml:4: '1979-05-27' is not a value this reader takes}}

test limits-7 {a row without a bound and a row that is not there fail} -body {
    set rows [tandem::limits::rows $cases/no_bound.toml]
    list [failure {tandem::limits::bound $rows peak_pce}] [failure {tandem::limits::bound $rows area}]
} -result {{1 {limits: row peak_pce has no min or max}} {1 {limits: no row area}}}

test limits-8 {a file without rows fails} -body {
    failure {tandem::limits::rows $cases/no_rows.toml}
} -result {1 {tests/cases/limits/no_rows.toml: no [[spec]] rows}}

cleanupTests
