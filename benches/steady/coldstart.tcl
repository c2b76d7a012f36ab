# ============================================================================
# coldstart.tcl   shooting against a cold-start transient, study chain
# ============================================================================
# Usage, from the project's root:
#   tclsh benches/steady/coldstart.tcl CORNER PIN_DBM PERIODS
# The chain takes the study optimum of the corner from the committed record.
# The point is solved by shooting from a cold estimate, and the same chain is
# then run from every node at 0 V, at the amplitude the shooting found, for a
# quarter, a half and all of PERIODS. Each run prints its output and PCE
# (delivered form) over its last period and its timepoint count.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/steady/coldstart.tcl CORNER PIN_DBM PERIODS"
    exit 2
}
lassign $argv corner level periods

proc report {name values} {
    puts [format "%-10s vout = %.6g V   pce = %.4f %%   timepoints = %d" $name \
              [dict get $values vout] [tandem::power::pce [dict get $values pload] [dict get $values pin]] \
              [dict get $values timepoints]]
}

set design [tandem::design::read designs/rect915_1meg.tcl]
set record [tandem::record::parse designs/rect915_1meg/record.tcl]
set vcomp [dict get $record study $corner vcomp]
set vcomp1 [dict get $record study $corner vcomp1]
set target [tandem::power::watts $level]
set bench [tandem::study::bench $design $target]
set folder [file join build runs coldstart ${corner}_$level]
puts "coldstart $corner at $level dBm, vcomp $vcomp V, vcomp1 $vcomp1 V, $periods periods"

set id [tandem::spice::start $folder [tandem::study::netlist $design $corner]]
tandem::spice::exchange $id "alterparam vcomp=$vcomp\nalterparam vcomp1=$vcomp1"

# shooting
set point [tandem::steady::point $id $bench [tandem::study::estimate $design $target]]
set amplitude [lindex [dict get $point state] end]
report shooting $point
puts [format "%-10s iterations = %d   fallbacks = %d   amplitude = %.6g V" "" \
          [dict get $point iterations] [dict get $point fallbacks] $amplitude]

# cold start
set cold [concat [lrepeat 8 0.0] [list $amplitude]]
foreach share {4 2 1} {
    set count [expr {$periods / $share}]
    report "cold $count" [tandem::steady::measure $id $bench $cold $count]
}
tandem::spice::stop $id
