# ============================================================================
# pce.tcl   PCE bench through the fixed match
# ============================================================================

namespace eval tandem::pce {
    variable low        -36
    variable high       -3
    variable step       3
    variable resolution 0.01
    variable output_v   1.0
}

# ---------------------------------------------------------------- grid
proc tandem::pce::grid {} {
    variable low
    variable high
    variable step
    set levels {}
    for {set level $low} {$level <= $high} {incr level $step} {
        lappend levels $level
    }
    return $levels
}

# ROWS as {pin_dbm pce} pairs in any order, checked and sorted by level.
proc tandem::pce::points {rows} {
    set points {}
    foreach row $rows {
        if {[catch {llength $row} size] || $size != 2
            || ![tandem::number [lindex $row 0]] || ![tandem::number [lindex $row 1]]} {
            tandem::fail "pce: row '$row' is not a power and a PCE"
        }
        lappend points $row
    }
    if {[llength $points] < 3} {
        tandem::fail "pce: [llength $points] points, at least 3 needed"
    }
    set points [lsort -real -index 0 $points]
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 0] == [lindex $points $k-1 0]} {
            tandem::fail "pce: two points at [tandem::sig4 [lindex $points $k 0]] dBm"
        }
    }
    return $points
}

# ---------------------------------------------------------------- refinements
# The levels to solve after the grid: each window edge that was
# interpolated, and the vertex of the parabola through the largest point and
# its neighbours when that point is not on an end.
proc tandem::pce::refinements {rows} {
    variable resolution
    set points [points $rows]
    set window [tandem::study::window $points]
    set wanted {}

    # edges
    if {[dict get $window low] ne ""} {
        if {![dict get $window low_end]} {
            lappend wanted [dict get $window low]
        }
        if {![dict get $window high_end]} {
            lappend wanted [dict get $window high]
        }
    }

    # peak
    if {![dict get $window peak_end]} {
        set best [lsearch -exact -real -index 0 $points [dict get $window peak_dbm]]
        lappend wanted [vertex {*}[lrange $points $best-1 $best+1]]
    }

    # spacing from solved points
    set levels {}
    set solved [lmap point $points {lindex $point 0}]
    foreach level $wanted {
        set near 0
        foreach other [concat $solved $levels] {
            if {abs($level - $other) <= $resolution} {
                set near 1
                break
            }
        }
        if {!$near} {
            lappend levels $level
        }
    }
    return [lsort -real $levels]
}

# The middle point is the first largest, so the parabola opens downward and
# its vertex lies between the two midpoints. The clamp to those midpoints
# only guards rounding, and keeps the level strictly inside the neighbours.
proc tandem::pce::vertex {before middle after} {
    lassign $before x0 y0
    lassign $middle x1 y1
    lassign $after x2 y2
    set numerator [expr {($x1 - $x0) ** 2 * ($y1 - $y2) - ($x2 - $x1) ** 2 * ($y1 - $y0)}]
    set denominator [expr {($x1 - $x0) * ($y1 - $y2) + ($x2 - $x1) * ($y1 - $y0)}]
    set level [expr {$x1 - 0.5 * $numerator / $denominator}]
    return [expr {min(max($level, ($x0 + $x1) / 2.0), ($x1 + $x2) / 2.0)}]
}

# ---------------------------------------------------------------- figures
proc tandem::pce::figures {rows} {
    set threshold $tandem::study::threshold
    set window [tandem::study::window [points $rows]]
    set figures [dict create peak_pct [dict get $window peak] \
                     peak_dbm [dict get $window peak_dbm] \
                     range15_db 0 low_dbm "" high_dbm "" notes {}]
    set notes {}

    # window
    if {[dict get $window low] eq ""} {
        lappend notes "no point reaches [tandem::study::value $threshold] %"
    } else {
        dict set figures range15_db [dict get $window width]
        dict set figures low_dbm [dict get $window low]
        dict set figures high_dbm [dict get $window high]
        foreach side {low high} {
            if {[dict get $window ${side}_end]} {
                lappend notes "the window reaches the grid's $side end at\
                    [tandem::sig4 [dict get $window $side]] dBm, so its width is a lower bound"
            }
        }
    }

    # peak
    if {[dict get $window peak_end]} {
        lappend notes "the peak lies on the grid's end at\
            [tandem::sig4 [dict get $window peak_dbm]] dBm, reported as the end value"
    }
    dict set figures notes $notes
    return $figures
}

# ---------------------------------------------------------------- lines
# Signoff reads every line of the form name = value as a figure, so the
# notes carry no equals sign and nothing else is printed in that form.
proc tandem::pce::lines {figures timepoints} {
    if {![string is integer -strict $timepoints] || $timepoints < 0} {
        tandem::fail "pce: timepoints '$timepoints' is not a count"
    }
    set lines {}
    foreach note [dict get $figures notes] {
        lappend lines "pce: note: $note"
    }
    lappend lines [format "peak_pct = %.4g" [dict get $figures peak_pct]] \
        [format "range15_db = %.4g" [dict get $figures range15_db]] \
        "timepoints = $timepoints"
    return $lines
}

# ---------------------------------------------------------------- sensitivity
# ROWS are {pin_dbm vout} pairs. Returns {level end} as
# tandem::chain::sensitivity does.
proc tandem::pce::sensitivity {rows} {
    variable output_v
    foreach row $rows {
        if {[catch {llength $row} size] || $size != 2
            || ![tandem::number [lindex $row 0]] || ![tandem::number [lindex $row 1]]} {
            tandem::fail "pce: row '$row' is not a power and an output voltage"
        }
    }
    return [tandem::chain::sensitivity $rows $output_v]
}

# ---------------------------------------------------------------- bench
# The grid starts cold at COLD, where every corner's record has a limited
# line and the chain conducts well, rises to the top, then falls from it.
namespace eval tandem::pce {
    variable cold -18
}

# The pce bench holds its whole sweep, cold restarts and bridges among them,
# to this count of timepoints, so that a corner whose points fail and start
# again cold ends within about 11 core-minutes at the 4.3 ms a timepoint
# measured for the rectifier's trials with reset. It does not by itself hold
# CI to its 60 minutes on two cores (doc/sizer.md, section 12.3). The sweeps
# outside CI (tandem-sizer match --sweep) run without it. The plan's budget
# counts 44,000 a run. From the committed states of the warped form the
# sweeps run every level at every corner within it, ss_cold's -6 and -3 dBm
# among them since the Newton core's near null step (doc/sizer.md,
# sections 12.11 and 12.12).
namespace eval tandem::pce {
    variable budget 150000
}

# PCE in percent of a solved point at LEVEL: over the available power of a
# source drive, or over the power the rectifier takes under an ideal drive.
proc tandem::pce::percent {setup point level} {
    set load [dict get $point pload]
    if {[dict get $setup drive kind] eq "ideal"} {
        return [tandem::power::pce $load [dict get $point pin]]
    }
    return [tandem::power::pce $load [tandem::power::watts $level]]
}

# A neighbour's start moved to a new power: the state scaled by the square
# root of the power step from one neighbour, or through two by the ratio of
# their values, which keeps a voltage on its side of zero where the straight
# line in dB carried the chain nodes below ground at -36 dBm and the
# trial's operating point failed. A value whose neighbours differ in sign or
# change by more than four times takes the straight line. Holding every
# ratio between a quarter and four and every value that changes sign
# instead made the warm point at -6 dBm (ss_cold, through the match of
# -21 dBm) fail from its start, where the straight line had converged in 5
# iterations.
proc tandem::pce::predicted {start from to {before ""}} {
    set state [dict get $start state]
    if {$before eq ""} {
        set scale [expr {sqrt(pow(10.0, ($to - $from) / 10.0))}]
        dict set start state [lmap value $state {expr {$value * $scale}}]
    } else {
        dict set start state [lmap value $state old [dict get $before state] {
            if {$value * $old > 0 && $value / $old <= 4.0 && $value / $old >= 0.25} {
                expr {$value * $value / $old}
            } else {
                expr {2.0 * $value - $old}
            }
        }]
    }
    return $start
}

# The percentage of the available power at LEVEL in dBm that the
# rectifier and the L-section send back to the source, from the power PIN
# in W that the point takes at rf. The L-section's parts are lossless, so
# over a period of the steady state the power into the L-section is the
# power it passes to rf.
proc tandem::pce::reflected {level pin} {
    foreach {name value} [list level $level pin $pin] {
        if {![tandem::number $value]} {
            tandem::fail "pce: the $name '$value' is not a number"
        }
    }
    return [expr {100.0 * (1.0 - $pin / [tandem::power::watts $level])}]
}

# Solves one point at LEVEL and returns its row: {level vout pce pin
# timepoints iterations g b}, G and B the admittance into the rectifier
# at the fundamental, with the point's start for a neighbour and its
# Jacobian. A warm point (one given a JACOBIAN) through the match is held
# to WARM. Where a warm point fails, as at ss_cold below -27 dBm where the
# output falls to millivolts, it starts again cold in
# FOLDER: through the bridge of tandem::rectifier::cold under a source
# drive, and from the record's start under the ideal drive. Its row counts
# the timepoints of both attempts, every round of each. With a Jacobian
# renewed column by column a warm point takes more iterations of fewer
# trials each, so WARM allows 16: at tt and -33 dBm the warm point failed
# at 7.59 and at 1.22 times its tolerance after 12 and its cold restarts
# took 27,538 and 23,520 timepoints (two runs of benches/steady/trials.tcl,
# doc/sizer.md, section 12.7), where an iteration costs 1 to 17 trials.
namespace eval tandem::pce {
    variable warm {iterations 16 fallbacks 0}
}

proc tandem::pce::solve {setup id level start jacobian {folder ""}} {
    variable warm
    set watts [tandem::power::watts $level]
    set spent 0
    if {$jacobian eq ""} {
        set point [tandem::rectifier::point $setup $id $watts $start]
    } else {
        set limits [expr {[dict get $setup drive kind] eq "source" ? $warm : ""}]
        if {[catch {tandem::rectifier::point $setup $id $watts $start $jacobian $limits} \
                 point options]} {
            if {[dict get $options -errorcode] ne "TANDEM" || $folder eq "" || [tandem::steady::spent]} {
                return -options $options $point
            }
            incr spent $tandem::rectifier::spent($id)
            puts stderr "pce: $level dBm warm did not converge ($point), started again cold"
            lassign [tandem::rectifier::cold $setup [file join $folder retry$level] $level] start bridge
            incr spent $bridge
            set point [tandem::rectifier::point $setup $id $watts $start]
        }
    }
    lassign [dict get $point admittance] g b
    set row [list $level [dict get $point vout] [percent $setup $point $level] [dict get $point pin] \
                 [expr {[dict get $point timepoints] + $spent}] [dict get $point iterations] $g $b]
    set reflected ""
    if {[dict get $setup drive kind] eq "source"} {
        set reflected [format ", reflected %.4g %%" [reflected $level [dict get $point pin]]]
    }
    puts stderr [format "pce: %s dBm, output %.4g V, PCE %.4g %%%s, %d timepoints, %d iterations" \
                     $level [dict get $point vout] [lindex $row 2] $reflected [lindex $row 4] \
                     [dict get $point iterations]]
    return [list $row [dict get $point next] [dict get $point jacobian]]
}

# Whether a sweep whose setup holds spare_ends may stop going in DIRECTION
# (1 up, -1 down) at a point that failed after its cold restart, LAST being
# the row solved before it in that direction and ROWS every row so far.
# LAST must lie beyond the largest PCE so far with a PCE below the window's
# threshold and, going down, an output below the sensitivity row's 1 V.
# Above the window's top the limiter holds the output and PCE falls 1 dB
# for each dB of input, and below its foot PCE and output fall with the
# input, so a point beyond LAST moves no figure: the peak, the window's
# edges and the 1 V level all lie between solved points. Only the match
# sweep outside CI (tandem::match::sweep_row) sets it; the pce bench of
# signoff does not, and fails with the point.
proc tandem::pce::spare {setup rows last direction} {
    variable output_v
    if {![dict exists $setup spare_ends] || ![dict get $setup spare_ends] || $last eq ""} {
        return 0
    }
    set peak [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]
    lassign $last level vout pce
    if {$pce >= $tandem::study::threshold || $pce >= $peak} {
        return 0
    }
    return [expr {$direction > 0 || $vout < $output_v}]
}

# The levels of the grid that sweep ROWS left out under spare_ends: every
# other failure stops the sweep, so a grid level without a row is one.
proc tandem::pce::left_out {rows} {
    set solved [lmap row $rows {lindex $row 0}]
    lmap level [grid] {
        expr {[lsearch -exact -real $solved $level] >= 0 ? [continue] : $level}
    }
}

# The grid and its refinements in FOLDER. Returns the rows {level vout pce
# pin timepoints iterations g b} sorted by level.
proc tandem::pce::sweep {setup folder} {
    variable cold
    set id [tandem::rectifier::launch $setup $folder]
    try {
        set rows {}
        set solved [dict create]
        set anchor ""
        set last ""
        foreach direction {1 -1} {
            set levels [lsort -real [lmap level [grid] {
                expr {($direction > 0 ? $level >= $cold : $level < $cold) ? $level : [continue]}}]]
            if {$direction < 0} {
                set levels [lreverse $levels]
                lassign $anchor start jacobian previous last
                set before ""
            } else {
                lassign [first $setup $folder $cold] start jacobian bridge
                set previous ""
                set before ""
            }
            foreach level $levels {
                if {$previous ne ""} {
                    set from $start
                    set start [predicted $start $previous $level $before]
                    set before $from
                    # a level with a committed state starts from it, with
                    # its own Jacobian, and counts as the next neighbour
                    lassign [committed $setup $level] known known_jacobian
                    if {$known ne ""} {
                        set start $known
                        if {$known_jacobian ne ""} {
                            set jacobian $known_jacobian
                        }
                    }
                }
                if {[catch {solve $setup $id $level $start $jacobian $folder} result options]} {
                    if {[dict get $options -errorcode] ne "TANDEM" || ![spare $setup $rows $last $direction]} {
                        return -options $options $result
                    }
                    # this level and those beyond it in this direction
                    set beyond [lrange $levels [lsearch -exact $levels $level] end]
                    puts stderr "pce: $level dBm failed ($result); beyond\
                                 [tandem::sig4 [lindex $last 0]] dBm, where PCE is [tandem::sig4 [lindex $last 2]] %,\
                                 no figure moves, so the sweep leaves out [join $beyond {, }] dBm"
                    break
                }
                lassign $result row start jacobian
                set last $row
                if {$previous eq "" && $direction > 0} {
                    # the cold point counts its bridge
                    lset row 4 [expr {[lindex $row 4] + $bridge}]
                }
                lappend rows $row
                dict set solved $level [list $start $jacobian]
                if {$anchor eq ""} {
                    set anchor [list $start $jacobian $level $row]
                }
                set previous $level
            }
        }

        # each refinement starts from its nearest solved point
        foreach level [refinements [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]] {
            set nearest ""
            dict for {other pair} $solved {
                if {$nearest eq "" || abs($other - $level) < abs($nearest - $level)} {
                    set nearest $other
                }
            }
            lassign [dict get $solved $nearest] start jacobian
            lappend rows [lindex [solve $setup $id $level $start $jacobian $folder] 0]
        }
    } finally {
        tandem::spice::stop $id
    }
    return [lsort -real -index 0 $rows]
}

# The {pin_dbm pce} and {pin_dbm vout} pairs of sweep rows, and their
# timepoints together.
proc tandem::pce::curves {rows} {
    set pce [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]
    set outputs [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]
    set timepoints 0
    foreach row $rows {
        incr timepoints [lindex $row 4]
    }
    return [list $pce $outputs $timepoints]
}

# The start of a bench's first point at LEVEL in FOLDER: {start jacobian
# timepoints}. A setup with a states key {DATA LOAD} starts from the
# committed state of tandem::states::first, else cold from the record; the
# timepoints are those of a cold start's bridge. Notes go to stderr.
proc tandem::pce::first {setup folder level} {
    if {![dict exists $setup states]} {
        lassign [tandem::rectifier::cold $setup $folder $level] start bridge
        return [list $start "" $bridge]
    }
    lassign [dict get $setup states] data load
    lassign [tandem::states::first $setup $data $folder $load $level] start jacobian bridge notes
    foreach note $notes {
        puts stderr "pce: note: $note"
    }
    return [list $start $jacobian $bridge]
}

# The committed state at LEVEL of a setup with a states key, as {start
# jacobian}, or empty where there is none. Notes go to stderr.
proc tandem::pce::committed {setup level} {
    if {![dict exists $setup states]} {
        return {}
    }
    lassign [dict get $setup states] data load
    set path [tandem::states::path $data [dict get $setup drive kind] [dict get $setup corner] $load $level]
    if {![file exists $path]} {
        return {}
    }
    lassign [tandem::states::start $setup $path $load $level] start jacobian notes
    foreach note $notes {
        puts stderr "pce: note: $note"
    }
    return [list $start $jacobian]
}

# One point at LEVEL in FOLDER, from the committed state or cold from the
# record: {vout timepoints iterations}.
proc tandem::pce::single {setup folder level} {
    lassign [first $setup $folder $level] start jacobian bridge
    set id [tandem::rectifier::launch $setup $folder]
    try {
        lassign [solve $setup $id $level $start $jacobian $folder] row
    } finally {
        tandem::spice::stop $id
    }
    return [list [lindex $row 1] [expr {[lindex $row 4] + $bridge}] [lindex $row 5]]
}

# ---------------------------------------------------------------- inputs
# What the pce and sens benches read beyond tandem::proof::inputs: the load
# of SIGNOFF_RLOAD and its match from the design's match file, whose corner
# must be one of the design's or grid, and the setup of a source drive
# through that match.
proc tandem::pce::inputs {argv bench} {
    global env
    if {![info exists env(SIGNOFF_RLOAD)]} {
        tandem::fail "SIGNOFF_RLOAD is not set"
    }
    if {[llength $argv] ni {1 2}} {
        tandem::fail "usage: tclsh benches/$bench.tcl DESIGN ?RECORD?"
    }
    if {![info exists env(SIGNOFF_NETLIST)]} {
        tandem::fail "SIGNOFF_NETLIST is not set"
    }
    # the match of the netlist's view is read before the device fit runs
    set load $env(SIGNOFF_RLOAD)
    set ohms [tandem::match::ohms $load]
    set design [tandem::design::read [lindex $argv 0]]
    set view [tandem::match::view_of $env(SIGNOFF_NETLIST)]
    set data [file join designs [dict get $design name]]
    set match [tandem::match::corner_of [tandem::match::parse [file join $data match.tcl]] $view $load $design]
    dict set match source_ohm $tandem::power::source_ohm

    set inputs [tandem::proof::inputs $argv $bench]
    dict with inputs {}
    set setup [tandem::rectifier::setup $design $record $corner $header $netlist $fitted \
                   [tandem::rectifier::source $match] $ohms]
    dict set setup states [list [tandem::match::data_of $data $view] $load]
    return [dict merge $inputs [dict create load $load match $match setup $setup view $view]]
}
