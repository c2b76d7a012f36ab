#!/usr/bin/env tclsh
# ============================================================================
# step.tcl   command bench of the power_step row
# ============================================================================
# Run by signoff from the project's root: tclsh benches/step.tcl DESIGN
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tandem

proc main {argv} {
    set inputs [tandem::proof::inputs $argv step]
    dict with inputs {}
    set result [tandem::step::run $design $record $corner $header $netlist \
                    [file join $folder step] $fitted]
    dict for {main value} [dict get $result margins] {
        puts [format "step: %s cathode above gate by %.2f mV, averaged over the last period" $main $value]
    }
    puts "step: [dict get $result iterations] Newton iterations of the steady state,\
          [dict get $result periods] periods after the step, [dict get $result timepoints] timepoints"
    puts "step: least margin at [dict get $result device]"
    puts [format "margin_mv = %.4g" [dict get $result margin]]
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
