# ============================================================================
# steps.tcl   one study point at 30 and at 100 steps a period
# ============================================================================
# Usage, from the project's root:
#   tclsh benches/steady/steps.tcl CORNER PIN_DBM
# The chain takes the study optimum of the corner from the committed record.
# The point is solved by shooting twice, with the fixed step at a thirtieth
# and at a hundredth of the RF period.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/steady/steps.tcl CORNER PIN_DBM"
    exit 2
}
lassign $argv corner level

set values [dict get [tandem::record::parse designs/rect915_1meg/record.tcl] study $corner]
set design [tandem::design::read designs/rect915_1meg.tcl]
set target [tandem::power::watts $level]
foreach steps {30 100} {
    set tandem::steady::steps $steps
    set id [tandem::spice::start [file join build runs steps ${corner}_${level}_$steps] \
                [tandem::study::netlist $design $corner]]
    tandem::spice::exchange $id "alterparam vcomp=[dict get $values vcomp]\nalterparam vcomp1=[dict get $values vcomp1]"
    set point [tandem::steady::point $id [tandem::study::bench $design $target] \
                   [tandem::study::estimate $design $target]]
    tandem::spice::stop $id
    puts [format "%s %s dBm, %3d steps a period: vout = %.6g V   pce = %.4f %%   iterations = %d   timepoints = %d" \
              $corner $level $steps [dict get $point vout] \
              [tandem::power::pce [dict get $point pload] [dict get $point pin]] \
              [dict get $point iterations] [dict get $point timepoints]]
}
