# ============================================================================
# form.tcl   the source drive's bench form against 240 steps at the band
# ============================================================================
# Usage, from the project's root, after make:
#   tclsh benches/steady/form.tcl LOAD CORNER
#   tclsh benches/steady/form.tcl delivered CORNER PIN_DBM
# The step study of issue 30, run outside CI. Through the committed match of
# LOAD the pce bench runs its source in the warped form of
# tandem::rectifier::form, at the band times x/tan(x) with 30 steps a
# period. At the corner's peak, both edges of its 15 % window and its 1 V
# level, as the confirming sweep of the committed candidate found them in
# the bench form (match_rows.tsv beside the design), each point is solved
# in the bench form and again with the drive at the band and 240 steps a
# period, and the bench prints PCE, output, reflected share and timepoints
# of both and whether the bench form holds PCE within 0.5 point and the
# reflected share within 1 point of 240 steps.
#
# Each level starts from the committed state of the grid level nearest it,
# moved to it as a sweep moves a neighbour (tandem::pce::predicted), and
# walks there in grid steps; a point that fails warm starts again cold
# (tandem::pce::solve). The point at 240 steps starts from the bench
# form's solution at the same phase, with its Jacobian.
#
# Each run fits the devices again in build/runs/fit, so runs of several
# corners at once must be started after the one before has ended its fit.
#
# "delivered" takes one point of the delivered form instead: the ideal
# drive at PIN_DBM of power taken, at the band with 30 steps and with 240,
# where the plan's step check was made (doc/steady_state.md, section 2.2).

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

set usage "usage: tclsh benches/steady/form.tcl LOAD CORNER | delivered CORNER PIN_DBM"
if {[llength $argv] ni {2 3}} {
    puts stderr $usage
    exit 2
}
lassign $argv load corner given
if {($load eq "delivered") != ([llength $argv] == 3)} {
    puts stderr $usage
    exit 2
}

set fine 240
set design [tandem::design::read designs/rect915_1meg.tcl]
set data [file join designs [dict get $design name]]
set build [file normalize build]
set context [tandem::match::context $design $build 1]
if {$corner ni [dict keys [dict get $design corners]]} {
    tandem::fail "form: $corner is not a corner of the design"
}

# {row start} of the point at LEVEL of SETUP in process ID from START.
proc solved {setup id level start jacobian folder} {
    lassign [tandem::pce::solve $setup $id $level $start $jacobian $folder] row next jacobian
    return [list $row $next $jacobian]
}

# The line of one pair of points.
proc line {what level row fine_row reflected fine_reflected} {
    lassign $row - vout pce - timepoints
    lassign $fine_row - fine_vout fine_pce - fine_timepoints
    set held [expr {abs($pce - $fine_pce) <= 0.5
                    && ($reflected eq "" || abs($reflected - $fine_reflected) <= 1.0)}]
    if {$reflected eq ""} {
        set reflected -
        set fine_reflected -
    } else {
        set reflected [format %.2f $reflected]
        set fine_reflected [format %.2f $fine_reflected]
    }
    return [format "| %s | %.2f | %.2f %% | %s %% | %.4g V | %d | %.2f %% | %s %% | %.4g V | %d | %+.2f | %s |" \
                $what $level $pce $reflected $vout $timepoints $fine_pce $fine_reflected $fine_vout \
                $fine_timepoints [expr {$pce - $fine_pce}] [expr {$held ? "holds" : "MISSED"}]]
}

puts "| point | level (dBm) | PCE, 30 | reflected, 30 | output, 30 | timepoints, 30 | PCE, $fine | reflected, $fine | output, $fine | timepoints, $fine | PCE difference | bounds |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"

if {$load eq "delivered"} {
    if {![tandem::number $given]} {
        tandem::fail "form: the power '$given' is not a number"
    }
    set setup [tandem::match::setup $context $corner [tandem::rectifier::ideal] \
                   [tandem::match::spice_value [dict get $design rload_ohm]] band]
    set rows {}
    foreach steps [list $tandem::steady::steps $fine] {
        set here [tandem::rectifier::reform $setup band $steps]
        puts stderr "form: [tandem::rectifier::form_text [dict get $here form]]"
        set folder [file join $build runs form delivered_${corner}_${given}_$steps]
        set id [tandem::rectifier::launch $here $folder]
        try {
            if {[llength $rows] == 0} {
                lassign [tandem::rectifier::cold $here [file join $folder cold] $given] start bridge
                set jacobian ""
            }
            lassign [solved $here $id $given $start $jacobian $folder] row next jacobian
        } finally {
            tandem::spice::stop $id
        }
        if {[llength $rows] == 0} {
            lset row 4 [expr {[lindex $row 4] + $bridge}]
            set start $next
        }
        lappend rows $row
    }
    puts [line "delivered, $corner" $given {*}$rows "" ""]
    exit 0
}

# the levels of the committed candidate's confirming sweep at the corner
set match [tandem::match::for_load [tandem::match::parse [file join $data match.tcl]] schematic $load \
               [dict get $design band_hz]]
set candidate [dict get $match candidate]
set found ""
foreach row [tandem::match::read_rows [file join $data match_rows.tsv]] {
    lassign $row row_load row_candidate row_corner form peak_pct peak_dbm - low_dbm high_dbm sensitivity_dbm
    if {$row_load eq $load && $row_candidate eq $candidate && $row_corner eq $corner && $form eq "available"} {
        set found [list peak $peak_dbm "window foot" $low_dbm "window top" $high_dbm "1 V" $sensitivity_dbm]
    }
}
if {$found eq ""} {
    tandem::fail "form: match_rows.tsv has no sweep of $candidate at $load and $corner"
}
dict for {what level} $found {
    if {![tandem::number $level]} {
        tandem::fail "form: the $what of $candidate at $corner is '$level', not a level"
    }
}

dict set match source_ohm $tandem::power::source_ohm
set setup [tandem::match::setup $context $corner [tandem::rectifier::source $match] $load]
set fine_setup [tandem::rectifier::reform $setup band $fine]
puts stderr "form: [tandem::rectifier::form_text [dict get $setup form]]"
puts stderr "form: [tandem::rectifier::form_text [dict get $fine_setup form]]"
set states [lsort -real [lmap path [glob -nocomplain [file join $data states source_${load}_${corner}_*.txt]] {
    regsub {.*_} [file rootname [file tail $path]] {}
}]]
if {[llength $states] == 0} {
    tandem::fail "form: no committed state of $load at $corner"
}
set folder [file join $build runs form ${load}_$corner]
set id [tandem::rectifier::launch $setup $folder]
set fine_id [tandem::rectifier::launch $fine_setup [file join $folder fine]]
try {
    dict for {what level} $found {
        # the nearest committed state, and the grid levels between it and LEVEL
        set nearest [lindex [lsort -real -command {apply {{a b} {
            upvar 1 level level
            expr {abs($a - $level) < abs($b - $level) ? -1 : abs($a - $level) > abs($b - $level)}
        }}} $states] 0]
        lassign [tandem::states::start $setup [tandem::states::path $data source $corner $load $nearest] \
                     $load $nearest] start jacobian notes
        foreach note $notes {
            puts stderr "form: note: $note"
        }
        set from $nearest
        set spent 0
        set step [expr {$level > $nearest ? $tandem::pce::step : -$tandem::pce::step}]
        set walk {}
        for {set here [expr {$nearest + $step}]} {($level - $here) * $step > 0} {set here [expr {$here + $step}]} {
            lappend walk $here
        }
        foreach here $walk {
            set start [tandem::pce::predicted $start $from $here]
            lassign [solved $setup $id $here $start $jacobian [file join $folder cold$here]] row next jacobian
            set start $next
            set from $here
            incr spent [lindex $row 4]
        }
        # the bench form's own point, started again cold where it fails warm
        set start [tandem::pce::predicted $start $from $level]
        set watts [tandem::power::watts $level]
        if {[catch {tandem::rectifier::point $setup $id $watts $start $jacobian $tandem::pce::warm} bench options]} {
            if {[dict get $options -errorcode] ne "TANDEM"} {
                return -options $options $bench
            }
            puts stderr "form: $what at $level dBm warm did not converge ($bench), started again cold"
            incr spent $tandem::rectifier::spent($id)
            lassign [tandem::rectifier::cold $setup [file join $folder cold$level] $level] start bridge
            incr spent $bridge
            set bench [tandem::rectifier::point $setup $id $watts $start]
        }
        # from its solution at its phase, the fine point
        set fine_start [dict create state [dict get $bench state] levels [dict get $bench next levels]]
        if {[dict exists $start phase]} {
            dict set fine_start phase [dict get $start phase]
        }
        lassign [solved $fine_setup $fine_id $level $fine_start [dict get $bench jacobian] \
                     [file join $folder finecold$level]] fine_row
        set row [list $level [dict get $bench vout] \
                     [tandem::pce::percent $setup $bench $level] [dict get $bench pin] [dict get $bench timepoints]]
        puts [line "$what, $corner" $level $row $fine_row \
                  [tandem::pce::reflected $level [dict get $bench pin]] \
                  [tandem::pce::reflected $level [lindex $fine_row 3]]]
        puts stderr "form: $what at $level dBm: the walk from the state at $nearest dBm took $spent timepoints"
    }
} finally {
    tandem::spice::stop $id
    tandem::spice::stop $fine_id
}
