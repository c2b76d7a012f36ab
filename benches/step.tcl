#!/usr/bin/env tclsh
# ============================================================================
# step.tcl   command bench of the power_step row
# ============================================================================
# Run by signoff from the project's root: tclsh benches/step.tcl DESIGN
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tandem

proc main {argv} {
    global env
    if {[llength $argv] != 1} {
        tandem::fail "usage: tclsh benches/step.tcl DESIGN"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists env($name)]} {
            tandem::fail "$name is not set"
        }
    }
    set design [tandem::design::read [lindex $argv 0]]
    set corner $env(SIGNOFF_CORNER)
    if {![dict exists $design corners $corner]} {
        tandem::fail "the design has no corner $corner"
    }
    set folder $env(SIGNOFF_DIR)
    set record [tandem::record::parse [file join designs [dict get $design name] record.tcl]]
    foreach section {limited divider} {
        if {![dict exists $record $section $corner]} {
            tandem::fail "the record has no $section lines at $corner"
        }
    }
    set fitted [tandem::fit::devices $design [list $corner] [file join $folder sizer] 1]
    set result [tandem::step::run $design $record $corner $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                    [file join $folder step] $fitted]
    dict for {main value} [dict get $result margins] {
        puts [format "step: %s cathode above gate by %.2f mV, averaged over the last period" $main $value]
    }
    puts "step: [dict get $result rounds] rounds of the inner divider nodes,\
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
