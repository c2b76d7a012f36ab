# ============================================================================
# sizer.test   the tandem-sizer command and its fit step
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl

set folder [scratch sizer]

proc sizer {args} {
    return [run [concat [list [info nameofexecutable] bin/tandem-sizer] $args]]
}

proc printed {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    return $names
}

# ---------------------------------------------------------------- fit
test sizer-1 {fit at one corner prints six figures and writes its record} -body {
    lassign [sizer fit --corner ss_cold --build $folder/one] code output
    list $code [printed $output] [file exists $folder/one/fit/rect915_1meg/ss_cold.tcl] \
        [file exists $folder/one/runs/fit/ss_cold/pfet/deck.sp]
} -result {0 {pfet_n pfet_vth nfet_n nfet_vth pfet_long_n pfet_long_vth} 1 1}

test sizer-2 {fit at every corner in parallel names each figure by its corner} -body {
    lassign [sizer fit --corner all -j 3 --build $folder/all] code output
    set done [regexp -all -line {^run \d/9 fit/\S+: done$} $output]
    list $code [llength [printed $output]] [lrange [printed $output] 0 4] $done
} -result {0 18 {tt.pfet_n tt.pfet_vth tt.nfet_n tt.nfet_vth tt.pfet_long_n} 9}

test sizer-3 {the record holds n and Vth at four significant digits} -body {
    set handle [open $folder/one/fit/rect915_1meg/ss_cold.tcl r]
    set text [read $handle]
    close $handle
    list [regexp -line {^pfet_n\s+\d\.\d{3}$} $text] [regexp -line {^nfet_vth\s+0\.\d{4}$} $text] \
        [regexp -line {^pfet_mu\s+\S+$} $text] [regexp -line {^pfet_cox\s+\S+$} $text]
} -result {1 1 1 1}

# ---------------------------------------------------------------- errors
test sizer-4 {an unknown corner stops the sizer} -body {
    sizer fit --corner ss_hot --build $folder/bad
} -result {1 {tandem-sizer: designs/rect915_1meg.tcl: no corner ss_hot (tt, ss_cold, ff_hot)}}

test sizer-5 {a missing ngspice fails the run with its folder} -body {
    file mkdir $folder/empty
    lassign [run [list [info nameofexecutable] bin/tandem-sizer fit --corner tt --build $folder/bare] \
                 [list PATH [file normalize $folder/empty]]] code output
    list $code [last_line $output]
} -result [list 1 "tandem-sizer: run fit/tt/pfet failed: ngspice is not on PATH ($folder/bare/runs/fit/tt/pfet)"]

test sizer-6 {fit without a corner stops the sizer} -body {
    sizer fit
} -result {1 {tandem-sizer: fit needs --corner NAME}}

test sizer-7 {a job count of zero stops the sizer} -body {
    sizer fit --corner tt -j 0
} -result {1 {tandem-sizer: -j needs a whole number of at least 1, not 0}}

test sizer-8 {an unknown option stops the sizer} -body {
    sizer fit --corner tt --corners tt
} -result {1 {tandem-sizer: unknown option --corners}}

test sizer-9 {an unknown command stops the sizer} -body {
    sizer tune
} -result {1 {tandem-sizer: unknown command tune (tandem-sizer help)}}

test sizer-12 {size without a step, and with an unknown one, stops the sizer} -body {
    list [sizer size] [sizer size --step match]
} -result {{1 {tandem-sizer: size needs --step chain, limiter or divider}} {1 {tandem-sizer: size: unknown step match (chain, limiter, divider)}}}

# The build folder is taken whole, so that ngspice, which runs in a run
# folder of its own, finds the files a relative --build names.
test sizer-13 {a view without a sweep, an unknown view and a relative build folder} -body {
    file mkdir $folder/view/netlist
    list [sizer match --view extracted] [sizer states --view layout --build $folder/view] \
        [sizer match --sweep --view extracted --build $folder/view]
} -result [list {1 {tandem-sizer: match: --view needs --sweep}} \
               {1 {tandem-sizer: match: unknown view 'layout' (schematic, extracted)}} \
               [list 1 "tandem-sizer: match: $folder/view/extracted/rectifier.spice is missing, run make layout and signoff extract first"]]

# A design with no tables of its own: each step stops on the first input
# it lacks, naming the step that writes it.
test sizer-14 {the chain, limiter and record of a design without tables stop with one line} -body {
    file mkdir $folder/fresh
    file copy -force designs/rect915_1meg.tcl $folder/fresh/fresh.tcl
    list [sizer size --step chain --design $folder/fresh/fresh.tcl --build $folder/fresh/build] \
        [sizer size --step limiter --design $folder/fresh/fresh.tcl --build $folder/fresh/build] \
        [sizer record --design $folder/fresh/fresh.tcl --build $folder/fresh/build]
} -result {{1 {tandem-sizer: chain: designs/fresh/study.tsv is missing, which the step study writes; run it first, or tandem-sizer flow}} {1 {tandem-sizer: limiter: designs/fresh/record.tcl is missing, which the step record (the study and the chain) writes; run it first, or tandem-sizer flow}} {1 {tandem-sizer: record: designs/fresh/study.tsv is missing, which the step study writes; run it first, or tandem-sizer flow}}}

# ---------------------------------------------------------------- record
test sizer-10 {the divider step rebuilds the record and its plot scripts and prints its figures} -body {
    lassign [sizer size --step divider -j 3 --build $folder/record] code output
    set names [printed $output]
    list $code [file exists $folder/record/record/rect915_1meg.tcl] \
        [llength [glob -nocomplain $folder/record/plots/*.gp]] \
        [lsearch -all -inline $names divider.*] [llength [lsearch -all -inline $names *.tau_us_*]] \
        [lsearch -all -inline $names *.divider_current_a]
} -result {0 1 4 {divider.drift_floor_mv divider.band_excess_mv divider.segments divider.transistors} 18 {tt.divider_current_a ss_cold.divider_current_a ff_hot.divider_current_a}}

test sizer-11 {a study table with a short row stops the record with its line} -body {
    sizer record --data tests/cases/record --build $folder/record
} -result {1 {tandem-sizer: tests/cases/record/study.tsv:3: 9 fields, 10 needed}}

cleanupTests
