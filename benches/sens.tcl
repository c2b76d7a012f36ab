#!/usr/bin/env tclsh
# ============================================================================
# sens.tcl   command bench of the sensitivity rows through the match
# ============================================================================
# Run by signoff from the project's root: tclsh benches/sens.tcl DESIGN
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tandem

proc main {argv} {
    global env
    set inputs [tandem::pce::inputs $argv sens]
    dict with inputs {}
    puts "sens: [tandem::rectifier::form_text [dict get $setup form]]"
    if {![info exists env(SIGNOFF_PIN_DBM)] || ![tandem::number $env(SIGNOFF_PIN_DBM)]} {
        tandem::fail "sens: SIGNOFF_PIN_DBM is not a power in dBm"
    }
    set level $env(SIGNOFF_PIN_DBM)
    lassign [tandem::pce::single $setup [file join $folder sens] $level] vout timepoints iterations
    puts "sens: load $load at $level dBm through the match [dict get $match candidate]\
          of the [dict get $match view] view, $iterations iterations"
    puts [format "vout_v = %.4g" $vout]
    puts "timepoints = $timepoints"
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
