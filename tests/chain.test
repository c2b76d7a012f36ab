# ============================================================================
# chain.test   chain netlist writer, area and the pick of the chain sweep
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [file normalize [scratch chain]]
set cases tests/cases/chain
set design [tandem::design::read designs/rect915_1meg.tcl]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc sizes {pmos length nmos mim} {
    dict create pmos_units $pmos pmos_l $length nmos_units $nmos mim_units $mim
}

# ---------------------------------------------------------------- netlist
test chain-1 {instance counts equal the sizes, and no m= is written} -body {
    set text [tandem::chain::netlist [sizes 2 0.35 3 5]]
    list [regexp -all -line {^XM1_\d+ } $text] [regexp -all -line {^XM[2-8]_\d+ } $text] \
        [regexp -all -line {^XC[1-7]_\d+ .* mim_unit$} $text] [regexp -nocase {\mm\s*=} $text]
} -result {3 14 35 0}

test chain-2 {a longer PMOS unit names its own cell} -body {
    set text [tandem::chain::netlist [sizes 1 0.5 1 1]]
    list [regexp -all -line {rect_stage_p_l050$} $text] [regexp -all -line {rect_stage_p$} $text]
} -result {7 0}

test chain-3 {a device of 0 units fails with one line} -body {
    failure {tandem::chain::netlist [sizes 0 0.35 1 16]}
} -result {chain: pmos_units is 0, every device and capacitor needs at least one unit}

test chain-4 {a fractional unit count fails with one line} -body {
    failure {tandem::chain::netlist [sizes 1 0.35 1 16.5]}
} -result {chain: mim_units 16.5 is not a whole number of units}

test chain-5 {a PMOS length below 0.35 um fails} -body {
    failure {tandem::chain::netlist [sizes 1 0.3 1 16]}
} -result {chain: pmos_l 0.3 is below 0.35 um}

# ---------------------------------------------------------------- area
# mim_unit.mag spans -28 to 2434 by -28 to 2234 internal units of 5 nm:
# 12.31 um by 11.31 um is 139.23 um2, the area signoff reports for the cell.
test chain-6 {a cell's area from its drawn bounding box} -body {
    expr {abs([tandem::chain::cell_area mim_unit] - 139.23) < 0.01}
} -result 1

test chain-7 {a stage unit not drawn is the drawn one widened by its extra length} -body {
    set drawn [tandem::chain::cell_area rect_stage_p]
    set longer [tandem::chain::cell_area rect_stage_p_l050]
    expr {abs($longer - $drawn * (1.75 + 0.15) / 1.75) < 1e-6}
} -result 1

# ---------------------------------------------------------------- pick
# A candidate as rows of {pin_dbm vout pce}, from PCE values at -30 to -2 dBm
# in 4 dB steps.
proc candidate {sizes values} {
    set rows {}
    set level -30
    foreach pce $values {
        lappend rows [list $level 1.0 $pce 0.5 3 1000]
        incr level 4
    }
    return [list $sizes $rows]
}
set best  [candidate [sizes 2 0.35 2 16] {10 20 30 40 50 60 62 55}]
set close [candidate [sizes 1 0.35 1 12] {10 19.5 29.2 39.1 49.4 59.3 61.0 54.2}]
set near  [candidate [sizes 1 0.35 1 16] {10 19.01 29.01 39.01 49.01 59.01 61.01 54.01}]
set far   [candidate [sizes 1 0.35 1 12] {10 18.99 29 39 49 59 61 54}]

test chain-8 {of two candidates within 1 point the smaller wins, in both orders} -body {
    list [dict get [tandem::chain::pick [list $best $close]] chosen sizes mim_units] \
        [dict get [tandem::chain::pick [list $close $best]] chosen sizes mim_units]
} -result {12 12}

test chain-9 {a candidate 0.99 point below is within, one 1.01 points below is not} -body {
    set inside [tandem::chain::pick [list $best $near]]
    set outside [tandem::chain::pick [list $best $far]]
    list [dict get $inside chosen sizes pmos_units] [dict get $outside chosen sizes pmos_units] \
        [dict get $outside reason]
} -result {1 2 {1.01 points below the best at -26 dBm}}

test chain-10 {a tie in window width goes to the higher peak, in both orders} -body {
    set low [candidate [sizes 3 0.35 4 20] {10 20 30 40 50 60 61 55}]
    list [dict get [tandem::chain::pick [list $best $low]] best sizes pmos_units] \
        [dict get [tandem::chain::pick [list $low $best]] best sizes pmos_units]
} -result {2 2}

test chain-11 {no candidate fails} -body {
    failure {tandem::chain::pick {}}
} -result {chain: no candidate to pick from}

# ---------------------------------------------------------------- tables
test chain-12 {a current table of another chain fails with its line} -body {
    failure {tandem::chain::read_chosen $cases/currents.tsv $tandem::chain::current_fields \
                 "current table" [sizes 1 0.35 1 16]}
} -result "$cases/currents.tsv:2: pmos_units 2 is not the chosen chain's 1"

# ---------------------------------------------------------------- sensitivity
# 1 V is crossed between -20 dBm (0.8 V) and -18 dBm (1.2 V), at -19 dBm.
test chain-14 {sensitivity interpolated in dB, in both sweep directions} -body {
    set pairs {{-22 0.5} {-20 0.8} {-18 1.2} {-16 1.6}}
    list [tandem::chain::sensitivity $pairs] [tandem::chain::sensitivity [lreverse $pairs]]
} -result {{-19.0 0} {-19.0 0}}

test chain-15 {an output at 1 V on the lowest power is that power, flagged} -body {
    tandem::chain::sensitivity {{-22 1.0} {-20 1.4}}
} -result {-22 1}

test chain-16 {an output that never reaches 1 V fails} -body {
    failure {tandem::chain::sensitivity {{-22 0.5} {-20 0.99}}}
} -result {chain: the output never reaches 1.0 V on the grid}

# ---------------------------------------------------------------- second simulation
# The chain writer at the study's sizes against the study's own bench, at
# the tt optimum and -20 dBm.
test chain-13 {the chain at the study's sizes gives the study's PCE} -body {
    set target [tandem::power::watts -20]
    set result {}
    foreach {name deck} [list chain [tandem::chain::deck $design tt [sizes 1 0.35 1 16]] \
                             study [tandem::study::netlist $design tt]] {
        set id [tandem::spice::start $folder/$name $deck]
        tandem::spice::exchange $id "alterparam vcomp=0.15\nalterparam vcomp1=0.3901"
        set point [tandem::steady::point $id [tandem::study::bench $design $target] \
                       [tandem::study::estimate $design $target]]
        tandem::spice::stop $id
        lappend result [tandem::power::pce [dict get $point pload] [dict get $point pin]]
    }
    lassign $result chain study
    expr {abs($chain - $study) < 0.5}
} -result 1

cleanupTests
