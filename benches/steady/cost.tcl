# ============================================================================
# cost.tcl   timepoints of rectifier points with the dividers, through the match
# ============================================================================
# Usage, from the project's root, after make:
#   tclsh benches/steady/cost.tcl CORNER PIN_DBM [PIN_DBM ...]
# Solves each level cold, as the sens bench does, on the netlist of the
# build through the committed match of the 1 MOhm load, and prints the
# timepoints of its bridge under an ideal drive and the timepoints, Newton
# iterations and rounds of the point. The counts are those the plan's budget is recounted on
# (design review V3). Run outside CI.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/steady/cost.tcl CORNER PIN_DBM \[PIN_DBM ...\]"
    exit 2
}
set levels [lassign $argv corner]

set design [tandem::design::read designs/rect915_1meg.tcl]
set build [file normalize build]
set context [tandem::match::context $design $build 1]
set match [tandem::match::for_load [tandem::match::parse designs/rect915_1meg/match.tcl] schematic 1meg \
               [dict get $design band_hz]]
dict set match source_ohm $tandem::power::source_ohm
set setup [tandem::match::setup $context $corner [tandem::rectifier::source $match] 1meg]

foreach level $levels {
    set folder [file join $build runs cost $corner $level]
    lassign [tandem::rectifier::cold $setup $folder $level] start bridge
    set id [tandem::rectifier::launch $setup $folder]
    set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] $start]
    tandem::spice::stop $id
    puts [format "%s %s dBm: bridge under the ideal drive %d timepoints; through the match %d timepoints,\
                  %d iterations, %d rounds, output %.4g V" $corner $level $bridge \
              [dict get $point timepoints] [dict get $point iterations] [dict get $point rounds] \
              [dict get $point vout]]
}
