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

# The committed record and row table of the default design in a flow's
# folder: the largest predicted drift of any divider at each corner (E at
# tt, 100.3 mV over D's 98.3; D at ss_cold, 127.4 mV over E's 122.3; E at
# ff_hot, 74.07 mV over C's 69.2, doc/sizer.md section 8.3) and the
# confirming sweep's rows through the chosen 1 MOhm candidate f3.0-02-01
# (46.11 %, 14.49 dB and -24.19 dBm at tt, from match_rows.tsv).
test flow-12 {the run ends with each corner's predicted rows} -body {
    file delete -force $folder/summary
    file mkdir $folder/summary/record $folder/summary/tables
    file copy designs/rect915_1meg/record.tcl $folder/summary/record/rect915_1meg.tcl
    file copy designs/rect915_1meg/match_rows.tsv $folder/summary/tables/match_rows.tsv
    set lines [tandem::flow::summary $design $folder/summary]
    list [lsearch -all -inline $lines *vcomp_drift_mv*] [lsearch -all -inline $lines 1meg.tt.predicted.*] \
        [llength [lsearch -all $lines 1meg.*.predicted.*]] [llength [lsearch -all $lines 500k.*.predicted.*]]
} -result {{{tt.predicted.vcomp_drift_mv = 100.3} {ss_cold.predicted.vcomp_drift_mv = 127.4} {ff_hot.predicted.vcomp_drift_mv = 74.07}} {{1meg.tt.predicted.peak_pce_pct = 46.11} {1meg.tt.predicted.pce15_range_db = 14.49} {1meg.tt.predicted.sensitivity_1v_dbm = -24.19}} 9 3}

# The same folder with no divider's drift at ff_hot in the record, and with
# a row table whose 1 MOhm rows name another candidate than the chosen one:
# each stops the summary with one line rather than print a zero or nothing.
test flow-14 {a record without a corner's drift and a row table without the chosen candidate fail} -body {
    set results {}
    foreach name {nodrift norows} {
        file delete -force $folder/$name
        file mkdir $folder/$name/record $folder/$name/tables
        set record [tandem::read_file designs/rect915_1meg/record.tcl]
        set rows [tandem::read_file designs/rect915_1meg/match_rows.tsv]
        if {$name eq "nodrift"} {
            set record [join [lsearch -all -inline -not -regexp [split $record \n] {drift_mv_ff_hot}] \n]
        } else {
            set rows [string map {"1meg\tf3.0-02-01\t" "1meg\tf3.0-02-02\t"} $rows]
        }
        tandem::write_file $folder/$name/record/rect915_1meg.tcl $record
        tandem::write_file $folder/$name/tables/match_rows.tsv $rows
        lappend results [failure {tandem::flow::summary $design $folder/$name}]
    }
    set results
} -result {{1 {flow: build/tests/flow/nodrift/record/rect915_1meg.tcl gives no divider's drift at ff_hot}} {1 {flow: build/tests/flow/norows/tables/match_rows.tsv holds no confirming sweep of load 1meg through its chosen f3.0-02-01}}}

# ---------------------------------------------------------------- short flows
# DESIGN sized by the sizer's own flow command from no tables to its
# netlist in build/tests/flow_NAME, one job, started in the background so
# that two flows share CI's two cores with signoff; its output goes to
# flow.out there and its channel returns the exit code.
proc sizing {name design} {
    if {[info exists ::sizing($name)]} {
        return
    }
    set build [file normalize build/tests/flow_$name]
    file delete -force $build
    file mkdir $build
    set command [list [info nameofexecutable] bin/tandem-sizer flow --design $design -j 1 \
                     --build $build --to netlist]
    set ::sizing($name) [open |[list sh -c {"$@" >"$0" 2>&1 </dev/null; echo "$?"} $build/flow.out {*}$command] r]
}

# The flow of NAME, started if it was not, run to its end; returns {code
# last_line} of its output.
proc sized {name design} {
    sizing $name $design
    set code [string trim [read $::sizing($name)]]
    close $::sizing($name)
    set output [string trim [tandem::read_file build/tests/flow_$name/flow.out]]
    if {![string is integer -strict $code]} {
        return [list -1 "no exit code from the flow of $name"]
    }
    return [list $code [last_line $output]]
}

# The netlist and record that the flow of DESIGN wrote under
# build/tests/flow_NAME run through `signoff sim` with the proof bench of
# vcomp_prediction, in a configuration of this test's own; returns
# signoff's line of the row and the figure of each corner.
proc proved {name design} {
    set build [file normalize build/tests/flow_$name]
    set stem [file rootname [file tail $design]]
    tandem::write_file $build/$name.toml [join [list \
        {include = "signoff/rectifier.limits.toml"} "name = \"flow_$name\"" "" "\[library\]" \
        {cells     = ["rect_stage_p", "rect_stage_p_l050", "lim_stage_p", "rect_stage_n", "div_seg", "div_seg_stack", "div_seg_long", "mim_unit"]} \
        {layout    = "cells/{cell}.mag"} {schematic = "cells/{cell}.spice"} "" \
        "\[\[cell\]\]" {name      = "rectifier"} {layout    = ""} \
        "schematic = \"$build/flow/$stem/netlist/rectifier.spice\"" "" \
        "\[\[bench\]\]" {name    = "proof"} \
        "command = \"tclsh benches/proof.tcl $design $build/flow/$stem/record/$stem.divider.tcl\"" \
        {cell    = "rectifier"}] \n]\n
    lassign [run [list signoff sim $build/$name.toml proof]] code output
    tandem::write_file $build/sim.out $output\n
    set row [lsearch -inline -regexp [split $output \n] {^row vcomp_prediction}]
    if {$code || $row eq ""} {
        return [list signoff $code [last_line $output]]
    }
    set figures [lmap line [lsearch -all -inline -regexp [split $output \n] {^proof .*error_pct=}] {
        regsub {^proof (\S+) \S+: error_pct=(\S+)$} $line {\1 \2}
    }]
    return [list [lindex [regexp -inline {^row vcomp_prediction, (\S+)} $row] 1] $figures]
}

# The short design (5 dB power steps from -20 to -5 dBm, compensation steps
# of 0.2 and 0.1 V, one coarse step each side for M1, two chains) from no
# tables to a netlist, whose dividers must meet vcomp_prediction/schematic
# at every corner through signoff sim.
test flow-10 {the short design from no tables to a netlist that meets vcomp_prediction through signoff sim} -body {
    sizing short tests/cases/flow/short.tcl
    sizing band868 tests/cases/flow/band868.tcl
    set flow [sized short tests/cases/flow/short.tcl]
    if {[lindex $flow 0]} {
        return $flow
    }
    lindex [proved short tests/cases/flow/short.tcl] 0
} -result {met}

# The sections of the records at PATHS that differ, of the study, chain,
# limiter and divider lines.
proc differing {one two} {
    set first [tandem::record::parse $one]
    set second [tandem::record::parse $two]
    set result {}
    foreach section {study chain limiter divider} {
        if {[dict get $first $section] ne [dict get $second $section]} {
            lappend result $section
        }
    }
    return $result
}

# The short design at 868 MHz into 500 kOhm through the same short flow
# to its netlist: its record differs from that of the short design at
# 915 MHz into 1 MOhm (flow-10) in the study and the dividers.
test flow-11 {a design at another band and load through the short flow has a record of its own} -body {
    set flow [sized band868 tests/cases/flow/band868.tcl]
    if {[lindex $flow 0]} {
        return $flow
    }
    set sections [differing build/tests/flow_short/flow/short/record/short.divider.tcl \
                      build/tests/flow_band868/flow/band868/record/band868.divider.tcl]
    list [expr {"study" in $sections}] [expr {"divider" in $sections}]
} -result {1 1}

# The netlist of flow-11's 868 MHz design through the same proof. Outside
# CI it missed the row at ff_hot (52.87 %, with 14.34 % at tt and 7.456 %
# at ss_cold), so this case is listed in signoff/pending.
test flow-13 {the 868 MHz design's netlist meets vcomp_prediction through signoff sim} -body {
    lindex [proved band868 tests/cases/flow/band868.tcl] 0
} -result {met}

cleanupTests
