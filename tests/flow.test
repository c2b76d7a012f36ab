# ============================================================================
# flow.test   order, checkpoints and resumption of the sizing flow
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [file normalize [scratch flow]]
set design [tandem::design::read designs/rect915_1meg.tcl]
set plan [tandem::flow::plan rect915_1meg]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# A runner that writes a step's outputs and logs the step, in place of the
# sizer's steps.
proc stub {design folder jobs name} {
    lappend ::ran $name
    foreach step $::plan {
        if {[dict get $step name] eq $name} {
            foreach output [dict get $step outputs] {
                tandem::write_file [file join $folder $output] "$name\n"
            }
        }
    }
}

# Each step's outputs dated one second after the step before, so that the
# order does not hang on the clock's resolution.
proc date_in_order {folder} {
    set time 1700000000
    foreach step $::plan {
        incr time
        foreach output [dict get $step outputs] {
            file mtime [file join $folder $output] $time
        }
    }
}

# Runs SCRIPT with the lines it prints to stderr kept in ::printed.
proc quietly {script} {
    set ::printed {}
    rename ::puts ::flow_real_puts
    proc ::puts {args} {
        if {[lindex $args 0] eq "stderr"} {
            lappend ::printed [lindex $args end]
            return
        }
        ::flow_real_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::flow_real_puts ::puts
    }
}

test flow-1 {from no tables every step runs once, in the order of the plan} -body {
    set ::ran {}
    file delete -force $folder/empty
    set taken [quietly {tandem::flow::run $design $folder/empty 1 "" stub}]
    list [expr {$::ran eq [tandem::flow::names $plan]}] [expr {$taken eq $::ran}] [llength $::ran]
} -result {1 1 12}

test flow-8 {each step is announced as it starts and ends, and a kept step as kept} -body {
    date_in_order $folder/empty
    file delete $folder/empty/netlist/rectifier.spice
    quietly {tandem::flow::run $design $folder/empty 1 "" stub}
    list [lindex $::printed 0] [lindex $::printed 9] [regexp {^flow: 10/12 netlist: done in \d+\.\d s, 0 points, 0 timepoints$} \
        [lindex $::printed 10]] [regexp {^flow: 3 of 12 steps run in \d+\.\d s$} [lindex $::printed end]]
} -result {{flow: 1/12 fit: kept, its outputs are newer than its inputs} {flow: 10/12 netlist: started} 1 1}

test flow-2 {a run with every table in place and newer than its inputs runs nothing} -body {
    date_in_order $folder/empty
    set ::ran {}
    quietly {tandem::flow::run $design $folder/empty 1 "" stub}
    set ::ran
} -result {}

test flow-3 {a removed table reruns its step and those after it only} -body {
    date_in_order $folder/empty
    file delete $folder/empty/tables/open/record.tcl
    set ::ran {}
    quietly {tandem::flow::run $design $folder/empty 1 "" stub}
    set ::ran
} -result {record_open limiter record_limited study chain divider netlist match_sweep match}

test flow-4 {a table older than its input reruns from its step, and FROM reruns from a given step} -body {
    date_in_order $folder/empty
    file mtime $folder/empty/tables/chain.tsv [expr {[file mtime $folder/empty/tables/study.tsv] - 1}]
    set one [tandem::flow::pending $plan $folder/empty]
    date_in_order $folder/empty
    set two [tandem::flow::pending $plan $folder/empty netlist]
    list $one $two
} -result {{chain divider netlist match_sweep match} {netlist match_sweep match}}

test flow-9 {TO ends the run at a step, and a TO before FROM fails} -body {
    file delete -force $folder/upto
    set ::ran {}
    quietly {tandem::flow::run $design $folder/upto 1 "" stub chain_open}
    set first $::ran
    set ::ran {}
    quietly {tandem::flow::run $design $folder/upto 1 "" stub record_open}
    list $first $::ran [failure {tandem::flow::pending $plan $folder/upto chain limiter}]
} -result {{fit study_open chain_open} record_open {1 {flow: the step limiter comes before chain}}}

test flow-5 {a step without its inputs and an unknown step stop with one line} -body {
    file delete -force $folder/bare
    file mkdir $folder/bare
    list [failure {quietly {tandem::flow::run $design $folder/bare 1 limiter stub}}] \
        [failure {tandem::flow::pending $plan $folder/bare nostep}]
} -result {{1 {flow: limiter needs tables/open/record.tcl, which the step record_open writes; run the flow from record_open}} {1 {flow: unknown step nostep (fit, study_open, chain_open, record_open, limiter, record_limited, study, chain, divider, netlist, match_sweep, match)}}}

test flow-6 {a step that leaves out one of its outputs stops the flow} -body {
    file delete -force $folder/short
    proc short {design folder jobs name} {
        stub $design $folder $jobs $name
        if {$name eq "chain_open"} {
            file delete [file join $folder tables/open/currents.tsv]
        }
    }
    failure {quietly {tandem::flow::run $design $folder/short 1 "" short}}
} -result {1 {flow: chain_open did not write tables/open/currents.tsv}}

# Two tables: three rows with 10, 20 and 5 timepoints, and two rows of a
# table without the column; a garbled count fails with its line.
test flow-7 {the points and timepoints of a step's tables, and a garbled count} -body {
    tandem::write_file $folder/counted.tsv "# a table\nlevel\ttimepoints\n-20\t10\n-15\t20\n-10\t5\n"
    tandem::write_file $folder/plain.tsv "level\tvout\n-20\t1.0\n-15\t2.0\n"
    tandem::write_file $folder/garbled.tsv "level\ttimepoints\n-20\t10\n-15\tmany\n"
    list [tandem::flow::tally [list $folder/counted.tsv $folder/plain.tsv $folder/missing.tsv]] \
        [failure {tandem::flow::tally [list $folder/garbled.tsv]}]
} -result {{5 35} {1 {flow: build/tests/flow/garbled.tsv:3: timepoints 'many' is not a count}}}

cleanupTests
