#!/usr/bin/env tclsh
# ============================================================================
# pce.tcl   command bench of the PCE rows through the fixed match
# ============================================================================
# Run by signoff from the project's root: tclsh benches/pce.tcl DESIGN
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tandem

proc main {argv} {
    set inputs [tandem::pce::inputs $argv pce]
    dict with inputs {}
    puts "pce: [tandem::rectifier::form_text [dict get $setup form]]"
    tandem::steady::hold $tandem::pce::budget
    set rows [tandem::pce::sweep $setup [file join $folder pce]]
    lassign [tandem::pce::curves $rows] pce outputs timepoints
    set figures [tandem::pce::figures $pce]
    puts [format "pce: load %s, match %s of the %s view, window %s to %s dBm, peak at %s dBm" \
              $load [dict get $match candidate] [dict get $match view] [tandem::sig4 [dict get $figures low_dbm]] \
              [tandem::sig4 [dict get $figures high_dbm]] [tandem::sig4 [dict get $figures peak_dbm]]]
    # the share of the available power that the rectifier and L-section
    # send back, at each point
    puts "pce: reflected [join [lmap row $rows {
        format "%s %% at %s dBm" [tandem::sig4 [tandem::pce::reflected [lindex $row 0] [lindex $row 3]]] \
            [tandem::sig4 [lindex $row 0]]}] {, }]"
    puts [join [tandem::pce::lines $figures $timepoints] \n]
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
