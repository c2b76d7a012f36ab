# ============================================================================
# states.test   committed steady states that the benches start from
# ============================================================================
# The setups are those of the benches on the netlist of the build, under an
# ideal drive at tt and 1 MOhm; nothing here runs ngspice.
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [file normalize [scratch states]]
set design [tandem::design::read designs/rect915_1meg.tcl]
set context [tandem::match::context $design [file normalize build] 1]
set setup [tandem::match::setup $context tt [tandem::rectifier::ideal] 1meg]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc case {name} {
    return tests/cases/states/$name.txt
}

# A point as tandem::rectifier::point gives it, made from the cold start
# with a Jacobian whose entries tell their row and column apart.
proc fake_point {setup level} {
    set start [tandem::rectifier::start $setup $level]
    set size [llength [dict get $start state]]
    set jacobian {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set column 0} {$column < $size} {incr column} {
            lappend values [expr {($row == $column ? 1.0 : 0.0) + 0.001 * $row + 1e-5 * $column}]
        }
        lappend jacobian $values
    }
    set state [lmap value [dict get $start state] {expr {$value * 1.01}}]
    dict set start state $state
    return [dict create next $start jacobian $jacobian timepoints 98 iterations 0 \
                phase [expr {[dict exists $start phase] ? [dict get $start phase] : 0}]]
}

# ---------------------------------------------------------------- round trip
test states-1 {a state written and read again gives the same start and Jacobian} -body {
    set point [fake_point $setup -15]
    set path $folder/ideal_1meg_tt_-15.txt
    tandem::write_file $path [tandem::states::text $setup $point 1meg -15 "states.test"]
    lassign [tandem::states::start $setup $path 1meg -15] start jacobian notes
    set next [dict get $point next]
    set worst 0.0
    foreach a [dict get $start state] b [dict get $next state] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    dict for {net level} [dict get $next levels] {
        set worst [expr {max($worst, abs([dict get $start levels $net] - $level))}]
    }
    foreach a [concat {*}$jacobian] b [concat {*}[dict get $point jacobian]] {
        set worst [expr {max($worst, abs($a - $b) / max(abs($b), 1e-12))}]
    }
    list [expr {$worst < 1e-8}] [llength $jacobian] [llength [dict get $point jacobian]] $notes
} -result {1 15 15 {}}

# ---------------------------------------------------------------- faults of a file
test states-2 {a garbled value stops the bench with one line} -body {
    failure {tandem::states::start $setup [case garbled] 1meg -15}
} -result {states: tests/cases/states/garbled.txt line 6 is garbled: state vn1 0.1x}

test states-3 {a line of no known kind stops the bench with one line} -body {
    failure {tandem::states::start $setup [case unknown_word] 1meg -15}
} -result {states: tests/cases/states/unknown_word.txt line 7 is garbled: voltage vn2 0.2}

test states-4 {a state of another corner stops the bench with one line} -body {
    failure {tandem::states::start $setup [case other_corner] 1meg -15}
} -result {states: tests/cases/states/other_corner.txt is the state of corner ss_cold, not tt}

test states-5 {a state at another power or load stops the bench, one line each} -body {
    list [failure {tandem::states::start $setup [case partial] 1meg -18}] \
        [failure {tandem::states::start $setup [case partial] 500k -15}]
} -result {{states: tests/cases/states/partial.txt is the state at -15 dBm, not -18}\
    {states: tests/cases/states/partial.txt is the state of load 1meg, not 500k}}

test states-6 {a file without its power stops the bench with one line} -body {
    failure {tandem::states::start $setup [case no_level] 1meg -15}
} -result {states: tests/cases/states/no_level.txt has no level_dbm line}

test states-7 {a missing file stops a start read from it with one line} -body {
    failure {tandem::states::start $setup [case nosuch] 1meg -15}
} -result {states: tests/cases/states/nosuch.txt cannot be read}

test states-8 {a state of a node that the deck has no start source for stops the bench, naming it} -body {
    failure {tandem::states::start $setup [case unknown_node] 1meg -15}
} -result {states: tests/cases/states/unknown_node.txt holds the state vnosuch, which the deck has no start source vic_vnosuch for}

# The rebuild of the states solves a node of another netlist as if no state
# were committed, where a bench stops.
test states-16 {the nodes of a state that the deck has no start source for, states and levels alike} -body {
    list [tandem::states::foreign $setup [case unknown_node] -15] [tandem::states::foreign $setup [case other_netlist] -15] \
        [tandem::states::foreign $setup [case partial] -15] [failure {tandem::states::foreign $setup [case garbled] -15}]
} -result {{{state vnosuch}} {{level xdut.a1_9}} {} {states: tests/cases/states/garbled.txt line 6 is garbled: state vn1 0.1x}}

# ---------------------------------------------------------------- stale states
test states-9 {a state lacking nodes of the deck starts them cold and leaves its Jacobian out} -body {
    lassign [tandem::states::start $setup [case partial] 1meg -15] start jacobian notes
    set cold [tandem::rectifier::start $setup -15]
    list [lindex [dict get $start state] 0] [lindex [dict get $start state] 7] \
        [expr {[lindex [dict get $start state] 1] == [lindex [dict get $cold state] 1]}] \
        [expr {[dict get $start levels] eq [dict get $cold levels]}] $jacobian \
        [expr {[lsearch -glob $notes "*partial.txt lacks * of the deck's nodes, which start cold; its Jacobian is left out"] >= 0}]
} -result {0.25 2.9 1 1 {} 1}

test states-10 {without a committed state the first point starts cold from the record, with a note} -body {
    lassign [tandem::states::first $setup $folder/none $folder/cold 1meg -15] start jacobian bridge notes
    list [expr {$start eq [tandem::rectifier::start $setup -15]}] $jacobian $bridge \
        [string match "no committed state */none/states/ideal_1meg_tt_-15.txt, started cold" [lindex $notes 0]]
} -result {1 {} 0 1}

# The match of tests/cases/match/corners.tcl is rebuilt at ff_hot and
# -18 dBm for 1 MOhm, is a grid point for 500 kOhm, which no point
# rebuilds, and is rebuilt at tt and -18 dBm for 300 kOhm.
test states-11 {every bench's first point has a state: the match, power step, pce and sens levels, a pce step either side, and every pce level at ss_cold} -body {
    set match [tandem::match::parse tests/cases/match/corners.tcl]
    join [lmap key [tandem::states::wanted $design $match signoff/rectifier.limits.toml] {join $key _}] " "
} -result {ideal_1meg_ff_hot_-18 ideal_1meg_ff_hot_-5 ideal_1meg_ss_cold_-5 ideal_1meg_tt_-5 ideal_300k_tt_-18\
    source_1meg_ff_hot_-15 source_1meg_ff_hot_-18 source_1meg_ff_hot_-21\
    source_1meg_ss_cold_-12 source_1meg_ss_cold_-15 source_1meg_ss_cold_-18 source_1meg_ss_cold_-21\
    source_1meg_ss_cold_-24 source_1meg_ss_cold_-27 source_1meg_ss_cold_-3 source_1meg_ss_cold_-30\
    source_1meg_ss_cold_-33 source_1meg_ss_cold_-36 source_1meg_ss_cold_-6 source_1meg_ss_cold_-9\
    source_1meg_tt_-15 source_1meg_tt_-18 source_1meg_tt_-21 source_300k_tt_-15 source_300k_tt_-18\
    source_300k_tt_-21 source_500k_tt_-15 source_500k_tt_-18 source_500k_tt_-21}

# The extracted view adds an ideal state at each point of the staleness
# check, here those of the committed schematic tables as a fixture (match-48),
# and takes the match of its own view, which this case holds only as
# schematic, so its lines are given again as extracted.
test states-17 {the extracted view's states add the staleness check's points} -body {
    set text [tandem::read_file tests/cases/match/corners.tcl]
    tandem::write_file $folder/views.tcl "$text[string map {"view schematic" "view extracted"} \
        [join [lsearch -all -inline -regexp [split $text \n] {^load}] \n]]\n"
    set match [tandem::match::parse $folder/views.tcl]
    set keys [tandem::states::wanted $design $match signoff/rectifier.limits.toml extracted designs/rect915_1meg]
    set plain [tandem::states::wanted $design $match signoff/rectifier.limits.toml]
    list [lmap key $keys {expr {$key in $plain ? [continue] : [join $key _]}}] [expr {[llength $keys] - [llength $plain]}]
} -result {{ideal_1meg_ff_hot_-21 ideal_1meg_ss_cold_-17.95 ideal_1meg_tt_-19.91 ideal_300k_tt_-13.5 ideal_500k_tt_-16.03} 5}

test states-12 {the walks run up from the pce bench's first level and, seeded by it, down; ideal keys alone} -body {
    tandem::states::walks {{source 1meg tt -21} {ideal 1meg tt -5} {source 1meg tt -15} {source 1meg tt -18}
        {source 1meg tt -24} {ideal 1meg tt -15} {source 500k tt -15}}
} -result {{{source 1meg tt -18} {source 1meg tt -15}}\
    {{source 1meg tt -18 seed} {source 1meg tt -21} {source 1meg tt -24}}\
    {{ideal 1meg tt -15}} {{ideal 1meg tt -5}} {{source 500k tt -15}}}

# ---------------------------------------------------------------- forms
# The setup above is in the benches' warped form at 30 steps a period.
test states-13 {a state of another form, or of none, is reported stale; one of the bench's form is not} -body {
    set notes {}
    foreach name {other_form no_form same_form} {
        lassign [tandem::states::start $setup [case $name] 1meg -15] start jacobian these
        lappend notes [llength [lsearch -all -glob $these "*stale against the bench's form warped 30*"]]
    }
    lassign [tandem::states::start $setup [case other_form] 1meg -15] start jacobian these
    list $notes [lsearch -inline -glob $these "*other_form.txt*form*"]
} -result {{1 1 0} {tests/cases/states/other_form.txt is a state of the form band 30, stale against the bench's form warped 30, which costs iterations}}

test states-14 {a garbled form line stops the bench with one line} -body {
    failure {tandem::states::start $setup [case garbled_form] 1meg -15}
} -result {states: tests/cases/states/garbled_form.txt line 6 is garbled: form warped 3x}

test states-15 {a state's form: the power step's point at the band, every other warped} -body {
    list [tandem::states::form ideal $tandem::step::from] [tandem::states::form ideal -18] \
        [tandem::states::form source $tandem::step::from] [tandem::states::form source -18]
} -result {band warped warped warped}

cleanupTests
