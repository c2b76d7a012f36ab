# ============================================================================
# form_sim.test   the bench form of the source drive against a fine step
# ============================================================================
# Every transient through the L-section runs its source at the band times
# x/tan(x), x = pi/30, with 30 steps a period (tandem::rectifier::form). The
# second simulation of the figure that the pce bench reports: the point at
# ss_cold and -18 dBm through the committed 1 MOhm match, solved in the
# bench form from the committed state of that point and again with the
# drive at the band and 240 steps a period from the bench form's solution
# at the same phase and its Jacobian, on the netlist of the build. The step study of benches/steady/form.tcl takes the same pair at
# every corner's peak, window edges and 1 V power (doc/steady_state.md).
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set design [tandem::design::read designs/rect915_1meg.tcl]
set context [tandem::match::context $design [file normalize build] 1]
set data designs/rect915_1meg

# The point at CORNER and LEVEL through the committed match in the form
# KIND at STEPS a period, from START and JACOBIAN, or from the committed
# state where START is empty: {pce reflected timepoints next} with NEXT the
# start {start jacobian} of the solution at the same phase.
proc through_match {corner level kind steps {start ""} {jacobian ""}} {
    set match [tandem::match::for_load [tandem::match::parse $::data/match.tcl] schematic 1meg \
                   [dict get $::design band_hz]]
    dict set match source_ohm $tandem::power::source_ohm
    set setup [tandem::match::setup $::context $corner [tandem::rectifier::source $match] 1meg]
    set setup [tandem::rectifier::reform $setup $kind $steps]
    if {$start eq ""} {
        lassign [tandem::states::start $setup [tandem::states::path $::data source $corner 1meg $level] \
                     1meg $level] start jacobian
    }
    set id [tandem::rectifier::launch $setup [file join build tests form_sim ${corner}_${kind}_$steps]]
    try {
        set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] $start $jacobian]
    } finally {
        tandem::spice::stop $id
    }
    set pce [tandem::power::pce [dict get $point pload] [tandem::power::watts $level]]
    set lost [tandem::pce::reflected $level [dict get $point pin]]
    puts stderr [format "form_sim: %s at %g dBm, %s: output %.4g V, PCE %.4g %%, reflected %.4g %%,\
                         %d timepoints, %d iterations" $corner $level \
                     [tandem::rectifier::form_text [dict get $setup form]] [dict get $point vout] \
                     $pce $lost [dict get $point timepoints] [dict get $point iterations]]
    set next [dict create state [dict get $point state] levels [dict get $point next levels] \
                  phase [dict get $start phase]]
    return [list $pce $lost [dict get $point timepoints] [list $next [dict get $point jacobian]]]
}

# The bench form within 0.5 point of PCE and 1 point of reflected share of
# 240 steps at the band. The probe of issue 30 gave 32.03 % and 23.15 %
# against 32.12 % and 22.91 % on 9469c95; with the drive at the band and
# 30 steps it gave 36.47 % and 16.01 %, past both bounds, which the fault
# drive_at_band of signoff/rectifier.toml plants.
test form_sim-1 {ss_cold at -18 dBm in the bench form against 240 steps at the band} -body {
    lassign [through_match ss_cold -18 warped $tandem::steady::steps] pce lost - next
    lassign [through_match ss_cold -18 band 240 {*}$next] fine_pce fine_lost
    puts stderr [format "form_sim: PCE %.2f points and reflected share %.2f points from 240 steps" \
                     [expr {$pce - $fine_pce}] [expr {$lost - $fine_lost}]]
    list [expr {abs($pce - $fine_pce) <= 0.5}] [expr {abs($lost - $fine_lost) <= 1.0}]
} -result {1 1}

cleanupTests
