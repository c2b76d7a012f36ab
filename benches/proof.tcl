#!/usr/bin/env tclsh
# ============================================================================
# proof.tcl   command bench of the vcomp_prediction row
# ============================================================================
# Run by signoff from the project's root: tclsh benches/proof.tcl DESIGN
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tandem

proc main {argv} {
    set inputs [tandem::proof::inputs $argv proof]
    dict with inputs {}
    set levels $tandem::record::proof_levels
    set devices [tandem::divider::segment_devices $fitted $corner]
    set temp [dict get $design corners $corner temp]

    # the main devices and their gate nets in the netlist given
    set text "[tandem::read_file $netlist]\n$tandem::proof::instance rf out 0 rectifier\n"
    set mains [tandem::proof::find [tandem::stress::devices $text]]
    set gates [dict map {main found} $mains {dict get $found gate}]

    # the chain nodes forced to the record's voltages
    set voltages [dict create]
    foreach level $levels {
        set values [lrange [dict get $record limited $corner $level] 0 7]
        foreach node $tandem::proof::forced value $values {
            dict set voltages $level $node $value
        }
    }
    set tolerance [dict get $record divider $corner gmin_abstol]
    set run [dict create name proof/$corner folder [file join $folder op] \
                 title "proof at $corner" header ".include $header" \
                 temp $temp body [tandem::proof::body $netlist $voltages $levels $gates $tolerance \
                                      [tandem::proof::nodesets $record $devices $temp \
                                           [dict get $voltages [lindex $levels 0]]]] \
                 values [tandem::proof::names $levels $gates] tables {}]
    set values [dict get [tandem::ngspice::run_all [list $run] 1] proof/$corner values]

    # prediction at run time from the record's elements and the forced drains
    set rows {}
    set index 0
    foreach level $levels {
        incr index
        dict for {main spec} $tandem::proof::mains {
            set name [dict get $spec divider]
            set data [dict get $record divider $name]
            set elements [tandem::netlist::record_elements $name $data]
            set drain [dict get $voltages $level [lindex [dict get $data drain] 0]]
            set predicted [tandem::divider::predict $devices $temp $name $elements $drain]
            set gate [dict get $values [string tolower $main]_$index]
            set cathode [expr {$main eq "M1" ? 0.0 : [dict get $voltages $level [dict get $spec cathode]]}]
            set simulated [tandem::proof::compensation $main $gate $cathode]
            lappend rows [list $main $level $predicted $simulated]
            puts [format "proof: %s %s dBm, divider %s, gate %s, predicted %.4f V, simulated %.4f V" \
                      $main $level $name [dict get $gates $main] $predicted $simulated]
        }
    }
    lassign [tandem::proof::worst $rows] error main level
    puts "proof: worst $main at $level dBm"
    puts [format "error_pct = %.4g" $error]
}

if {[catch {main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
