# ============================================================================
# match_sim.test   the match step's screen against a point through the parts
# ============================================================================
# The screen of tandem::match::screen takes a steady state solved under the
# ideal drive, at the power the rectifier takes, as the same state driven
# through the L-section: its available power is the power it takes over the
# share that the L-section passes. Here the delivered point of the
# committed delivered table at tt and -18 dBm is screened through the
# committed 1 MOhm match, and the point through the same parts is solved
# under the source drive at the screened available power, from the
# committed state at -18 dBm moved to that power as a sweep moves a
# neighbour (tandem::pce::predicted), on the netlist of the build.
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set design [tandem::design::read designs/rect915_1meg.tcl]
set context [tandem::match::context $design [file normalize build] 1]
set band [dict get $design band_hz]
set data designs/rect915_1meg

# The tt point of the delivered table at -18 dBm through the committed
# match: {level vout pce reflected} of the screen.
proc screened {} {
    set delivered [tandem::match::delivered_points \
                       [tandem::match::read_points $::data/match_delivered.tsv]]
    set match [tandem::match::for_load [tandem::match::parse $::data/match.tcl] schematic 1meg $::band]
    set point [lsearch -inline -real -index 0 [dict get $delivered 1meg tt] -18]
    if {$point eq ""} {
        tandem::fail "match_sim: the delivered table has no tt point at -18 dBm"
    }
    return [lindex [tandem::match::screen [list $point] [dict merge $match {candidate committed}] $::band] 0]
}

proc through_parts {level} {
    set match [tandem::match::for_load [tandem::match::parse $::data/match.tcl] schematic 1meg $::band]
    dict set match source_ohm $tandem::power::source_ohm
    set setup [tandem::match::setup $::context tt [tandem::rectifier::source $match] 1meg]
    lassign [tandem::states::start $setup [tandem::states::path $::data source tt 1meg -18] 1meg -18] \
        start jacobian
    set start [tandem::pce::predicted $start -18 $level]
    set id [tandem::rectifier::launch $setup [file join build tests match_sim tt]]
    try {
        set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] $start $jacobian]
    } finally {
        tandem::spice::stop $id
    }
    puts stderr [format "match_sim: tt at %.4f dBm through the match, output %.4g V, PCE %.4g %%,\
                         reflected %.4g %%, %d timepoints, %d iterations" $level [dict get $point vout] \
                     [tandem::power::pce [dict get $point pload] [tandem::power::watts $level]] \
                     [tandem::pce::reflected $level [dict get $point pin]] \
                     [dict get $point timepoints] [dict get $point iterations]]
    return $point
}

# The screen's PCE within 1 point of the bench's point, the power the
# rectifier takes within 5 % of the delivered point's 15.85 uW, and the
# reflected share within 3 points of the bench's. A probe through the
# best screened candidate of the match sweep (f3.0-06-06 of section 12.10
# of doc/sizer.md) screened the point at -17.79 dBm to 41.24 % with
# 4.80 % reflected, where the point through the parts gave 41.78 % with
# 2.59 % reflected and took -17.90 dBm: under the ideal drive rf is a pure
# sine, through the L-section it is not. A screen whose available power
# moved the other way, or whose PCE or reflected share were twice the
# bench's, fails the power or PCE bound; a reflected share of half the
# screen's would still pass. With the drive at the band the match of that
# form (f1.0-08-07) screened to 8.70 % reflected against the bench's
# 5.34 %, past the third bound; in the warped form the committed match
# (f3.0-06-06) screens to 4.64 % against 5.25 %.
test match_sim-1 {the screened PCE of a delivered point against the point through the same parts} -body {
    lassign [screened] level vout pce lost
    set point [through_parts $level]
    set bench_pce [tandem::power::pce [dict get $point pload] [tandem::power::watts $level]]
    set bench_lost [tandem::pce::reflected $level [dict get $point pin]]
    puts stderr [format "match_sim: screened %.4f dBm, PCE %.4g %%, reflected %.4g %%, output %.4g V" \
                     $level $pce $lost $vout]
    list [expr {abs($bench_pce - $pce) < 1.0}] \
        [expr {abs([dict get $point pin] / [tandem::power::watts -18] - 1.0) < 0.05}] \
        [expr {abs($bench_lost - $lost) < 3.0}]
} -result {1 1 1}

# ---------------------------------------------------------------- wiring at rf
# The capacitors of the layout's extracted netlist (a fixture that
# `signoff extract` wrote from the layout of commit 000aa9a) are put into
# the schematic rectifier, whose nets they name. A capacitor from a net
# that swings with rf to a quiet one loads rf nearly whole, through the
# coupling capacitors of 2 pF, and one between two nets that swing
# together costs nothing, so the susceptance they add at tt and -18 dBm
# must be omega times the sum of the first kind within 10 %: 472.8 fF,
# summed from the fixture by tandem::layout::swinging's sets. The
# diffusion junctions that the extraction adds are left out here.
test match_sim-2 {the susceptance the extracted wiring adds at rf against its swinging capacitance} -body {
    set wired [file normalize build/tests/match_sim/wiring]
    file delete -force $wired
    file mkdir $wired/netlist $wired/record
    file copy build/record/rect915_1meg.tcl $wired/record/
    file copy build/fit $wired/fit
    set caps [lsearch -all -inline -regexp [split [tandem::read_file tests/fixtures/rectifier_extracted.spice] \n] {^C}]
    set text [tandem::read_file netlists/rectifier.spice]
    set at [string first "\n.ends rectifier" $text]
    tandem::write_file $wired/netlist/rectifier.spice \
        "[string range $text 0 $at][join $caps \n][string range $text $at end]"

    set swing [tandem::layout::swinging [tandem::layout::instances $text]]
    set added 0.0
    foreach line $caps {
        lassign $line name a b value
        if {($a in $swing) != ($b in $swing)} {
            set added [expr {$added + $value}]
        }
    }
    set cp {}
    foreach build [list [file normalize build] $wired] {
        set part [tandem::match::part [tandem::match::context $::design $build 1] 1meg tt -18]
        lappend cp [dict get $part cp_f]
    }
    set delta [expr {[lindex $cp 1] - [lindex $cp 0]}]
    puts stderr [format "match_sim: wiring adds %.1f fF at rf against %.1f fF by hand" [expr {$delta * 1e15}] \
                     [expr {$added * 1e15}]]
    list [llength $caps] [format %.1f [expr {$added * 1e15}]] [expr {abs($delta / $added - 1.0) <= 0.10}]
} -result {415 472.8 1}

cleanupTests
