# ============================================================================
# timepoint.tcl   cost of one rectifier timepoint with its dividers
# ============================================================================
# Usage, from the project's root, after make:
#   tclsh benches/steady/timepoint.tcl ?NETLIST ...?
# Each netlist (default build/netlist/rectifier.spice) runs one transient at
# tt in a process of its own: the drive at the record's amplitude of
# -18 dBm under the ideal source, 100 periods at 30 steps a period from the
# operating point, the record's gmin and abstol, the trapezoid rule. It
# prints the divider transistors, the timepoints and ngspice's analysis
# time, and the time a timepoint. Run outside CI on an otherwise idle core.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

namespace eval timepoint {
    variable corner  tt
    variable level   -18
    variable periods 100
    variable steps   30
}

# The divider transistors of a netlist, found as the steady state finds them.
proc timepoint::transistors {netlist} {
    set parts [lmap path [lsort [glob -directory cells *.spice]] {tandem::read_file $path}]
    set text "[join $parts \n]\n[tandem::read_file $netlist]\n$tandem::proof::instance rf out 0 rectifier\n"
    llength [tandem::rectifier::segments [tandem::stress::devices $text]]
}

proc timepoint::run {design record netlist folder} {
    variable corner
    variable level
    variable periods
    variable steps
    set settings [dict get $design corners $corner]
    set amplitude [lindex [dict get $record limited $corner $level] 8]
    set period [expr {1.0 / [dict get $design band_hz]}]
    set step [expr {$period / $steps}]
    lassign [dict get $record divider $corner gmin_abstol] gmin abstol
    set cells [lmap path [lsort [glob -directory cells *.spice]] {format ".include %s" [file normalize $path]}]
    set body [join [list {*}$cells ".include [file normalize $netlist]" \
        ".option gmin=$gmin abstol=$abstol method=trap" \
        "$tandem::proof::instance rf out 0 rectifier" \
        [format "Vrf rf 0 sin(0 %.6g %.8g)" $amplitude [dict get $design band_hz]] \
        "Rload out 0 [dict get $design rload_ohm]" "Chold out 0 10p" \
        ".control" \
        [format "tran %.6g %.6g 0 %.6g" $step [expr {$periods * $period}] $step] \
        "let points = length(time)" "print points" "rusage time" ".endc"] \n]
    set run [dict create name timepoint folder $folder title "timepoint cost at $corner" \
                 header [tandem::ngspice::header [dict get $design library] $settings] \
                 temp [dict get $settings temp] body $body values points tables {}]
    set result [dict get [tandem::ngspice::run_all [list $run] 1] timepoint]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} [dict get $result log] -> seconds]} {
        tandem::fail "timepoint: no analysis time in [tandem::shown $folder]/run.log"
    }
    return [list [expr {int([dict get $result values points])}] $seconds]
}

proc timepoint::main {argv} {
    set design [tandem::design::read designs/rect915_1meg.tcl]
    set record [tandem::record::parse designs/rect915_1meg/record.tcl]
    set netlists [expr {[llength $argv] ? $argv : [list build/netlist/rectifier.spice]}]
    set index 0
    foreach netlist $netlists {
        incr index
        if {![file isfile $netlist]} {
            tandem::fail "timepoint: no netlist $netlist"
        }
        set folder [file normalize [file join build runs timepoint $index]]
        lassign [run $design $record $netlist $folder] points seconds
        puts [format "%s: %d divider transistors, %d timepoints in %.2f s, %.3f ms a timepoint" \
                  $netlist [transistors $netlist] $points $seconds [expr {1000.0 * $seconds / $points}]]
    }
}

if {[catch {timepoint::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
