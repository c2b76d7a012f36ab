# ============================================================================
# pce.test   PCE grid, refinements, figures and printed lines
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# Figures with levels and widths at four significant digits.
proc figures {pairs} {
    set result [tandem::pce::figures $pairs]
    foreach key {peak_pct peak_dbm range15_db low_dbm high_dbm} {
        if {[dict get $result $key] ne ""} {
            dict set result $key [format %.4g [dict get $result $key]]
        }
    }
    return $result
}

proc refinements {pairs} {
    lmap level [tandem::pce::refinements $pairs] {format %.4g $level}
}

# The grid levels with PCE values in grid order.
proc on_grid {values} {
    lmap level [tandem::pce::grid] value $values {list $level $value}
}

# ---------------------------------------------------------------- grid
test pce-1 {the grid runs from -36 to -3 dBm in 3 dB steps} -body {
    set levels [tandem::pce::grid]
    list [llength $levels] [lindex $levels 0] [lindex $levels end] [lindex $levels 1]
} -result {12 -36 -3 -33}

# ---------------------------------------------------------------- window
# 15 % is crossed between -30 dBm (12 %) and -27 dBm (21 %), at
# -30 + 3 x 3 / 9 = -29 dBm, and between -6 dBm (24 %) and -3 dBm (6 %), at
# -6 + 3 x 9 / 18 = -4.5 dBm, so the window is 24.5 dB wide. The peak is
# 46 % at -15 dBm.
set curve [on_grid {4 8 12 21 30 38 44 46 42 33 24 6}]

test pce-2 {window edges interpolated in dB, rows in rising order} -body {
    figures $curve
} -result {peak_pct 46 peak_dbm -15 range15_db 24.5 low_dbm -29 high_dbm -4.5 notes {}}

test pce-3 {the same window and peak from rows in falling order} -body {
    figures [lreverse $curve]
} -result {peak_pct 46 peak_dbm -15 range15_db 24.5 low_dbm -29 high_dbm -4.5 notes {}}

test pce-4 {a point at exactly 15 % is an edge, one at 14.99 % is outside} -body {
    set at [figures [on_grid {5 9 15.0 21 30 38 44 46 42 33 24 6}]]
    set below [tandem::pce::figures [on_grid {5 9 14.99 21 30 38 44 46 42 33 24 6}]]
    list [dict get $at low_dbm] [format %.6g [dict get $below low_dbm]]
} -result {-30 -29.995}

# The window of pce-5 runs from the grid's end at -36 dBm to the crossing
# between -12 dBm (24 %) and -9 dBm (12 %), at -12 + 3 x 9 / 12 = -9.75 dBm.
# That of pce-6 runs from the crossing between -27 dBm (12 %) and -24 dBm
# (21 %), at -27 + 3 x 3 / 9 = -26 dBm, to the grid's end at -3 dBm.
test pce-5 {a window on the low end of the grid is noted as a lower bound} -body {
    figures [on_grid {20 25 30 38 44 46 42 33 24 12 8 6}]
} -result {peak_pct 46 peak_dbm -21 range15_db 26.25 low_dbm -36 high_dbm -9.75 notes {{the window reaches the grid's low end at -36 dBm, so its width is a lower bound}}}

test pce-6 {a window on the high end of the grid is noted as a lower bound} -body {
    figures [on_grid {4 6 8 12 21 30 38 44 46 42 33 24}]
} -result {peak_pct 46 peak_dbm -12 range15_db 23 low_dbm -26 high_dbm -3 notes {{the window reaches the grid's high end at -3 dBm, so its width is a lower bound}}}

test pce-7 {a window on both ends and a peak on the end are all noted} -body {
    figures [on_grid {15 18 21 25 30 34 38 41 44 46 48 50}]
} -result {peak_pct 50 peak_dbm -3 range15_db 33 low_dbm -36 high_dbm -3 notes {{the window reaches the grid's low end at -36 dBm, so its width is a lower bound} {the window reaches the grid's high end at -3 dBm, so its width is a lower bound} {the peak lies on the grid's end at -3 dBm, reported as the end value}}}

# ---------------------------------------------------------------- refinements
# The edges of pce-2, -29 and -4.5 dBm, and the vertex of the parabola
# through -18 dBm (44 %), -15 dBm (46 %) and -12 dBm (42 %), at
# -15 + 3 x (44 - 42) / (2 x (44 - 2 x 46 + 42)) = -15.5 dBm.
test pce-8 {two edges and the peak's vertex are refined, in either row order} -body {
    list [refinements $curve] [refinements [lreverse $curve]]
} -result {{-29 -15.5 -4.5} {-29 -15.5 -4.5}}

# The low edge lies at -26 dBm as in pce-6.
test pce-9 {a peak on the end of the grid gives no peak refinement} -body {
    refinements [on_grid {4 6 8 12 21 30 38 44 46 48 49 50}]
} -result {-26}

# The low edge of the 14.99 % curve lies at -30 + 3 x 0.01 / 6.01 = -29.995
# dBm, and the symmetric peak's vertex at -15 dBm, on points already solved.
test pce-10 {a refinement within 0.01 dB of a solved point is left out} -body {
    list [refinements [on_grid {5 9 14.99 21 30 38 44 46 44 33 24 6}]] \
        [refinements [on_grid {5 9 15.0 21 30 38 44 46 44 33 24 6}]]
} -result {-4.5 -4.5}

# The vertex through -21 dBm (12 %), -18 dBm (14 %) and -15 dBm (13 %) lies
# at -18 + 3 x (12 - 13) / (2 x (12 - 2 x 14 + 13)) = -17.5 dBm.
test pce-11 {a curve below 15 % everywhere refines only its peak} -body {
    refinements [on_grid {2 4 6 8 10 12 14 13 10 8 6 4}]
} -result {-17.5}

# The refined points of pce-8 show the curve lower at the edges than the
# straight line: 15 % now lies between -30 dBm (12 %) and -29 dBm (17 %), at
# -30 + 1 x 3 / 5 = -29.4 dBm, and between -6 dBm (24 %) and -4.5 dBm
# (12 %), at -6 + 1.5 x 9 / 12 = -4.875 dBm. The peak is the refined
# 46.5 % at -15.5 dBm.
test pce-12 {after refinement the edges and peak are read from all points} -body {
    figures [concat $curve {{-29 17} {-15.5 46.5} {-4.5 12}}]
} -result {peak_pct 46.5 peak_dbm -15.5 range15_db 24.52 low_dbm -29.4 high_dbm -4.875 notes {}}

# ---------------------------------------------------------------- two stretches
# In the first curve a narrow stretch from -34 to -32 dBm comes below the
# wide one from -25 to -14 dBm, in the second a narrow one from -7 to -5 dBm
# comes above it.
test pce-13 {of two stretches the wider is the window, either one first} -body {
    set narrow_first [figures [on_grid {5 20 5 5 20 30 30 20 5 5 5 5}]]
    set wide_first [figures [on_grid {5 5 5 5 20 30 30 20 5 5 20 5}]]
    lmap result [list $narrow_first $wide_first] {
        dict filter $result key low_dbm high_dbm range15_db
    }
} -result {{range15_db 11 low_dbm -25 high_dbm -14} {range15_db 11 low_dbm -25 high_dbm -14}}

test pce-14 {a curve never at 15 % has no window and says so} -body {
    figures [on_grid {2 4 6 8 10 12 14 13 10 8 6 4}]
} -result {peak_pct 14 peak_dbm -18 range15_db 0 low_dbm {} high_dbm {} notes {{no point reaches 15 %}}}

# ---------------------------------------------------------------- garbled rows
test pce-15 {a row with a non-number fails} -body {
    list [failure {tandem::pce::refinements {{-36 5} {-33 twenty} {-30 30}}}] \
        [failure {tandem::pce::figures {{-36 5} {-33 NaN} {-30 30}}}]
} -result {{pce: row '-33 twenty' is not a power and a PCE} {pce: row '-33 NaN' is not a power and a PCE}}

test pce-16 {two points at one level fail} -body {
    list [failure {tandem::pce::refinements {{-36 5} {-33 20} {-33.0 21} {-30 30}}}] \
        [failure {tandem::pce::figures {{-36 5} {-33 20} {-30 30} {-33 21}}}]
} -result {{pce: two points at -33 dBm} {pce: two points at -33 dBm}}

test pce-17 {fewer than three points fail} -body {
    list [failure {tandem::pce::refinements {{-36 5} {-33 20}}}] \
        [failure {tandem::pce::figures {}}]
} -result {{pce: 2 points, at least 3 needed} {pce: 0 points, at least 3 needed}}

# ---------------------------------------------------------------- lines
test pce-18 {the printed lines are the notes and the three figures} -body {
    tandem::pce::lines [tandem::pce::figures [on_grid {20 25 30 38 44 46 42 33 24 12 8 6}]] 48213
} -result {{pce: note: the window reaches the grid's low end at -36 dBm, so its width is a lower bound} {peak_pct = 46} {range15_db = 26.25} {timepoints = 48213}}

test pce-19 {without notes only the figures are printed, at four digits} -body {
    tandem::pce::lines [tandem::pce::figures [concat $curve {{-29 17} {-15.5 46.5} {-4.5 12}}]] 61000
} -result {{peak_pct = 46.5} {range15_db = 24.52} {timepoints = 61000}}

test pce-20 {a timepoint count that is not a whole number fails} -body {
    failure {tandem::pce::lines [tandem::pce::figures $curve] 12.5}
} -result {pce: timepoints '12.5' is not a count}

# ---------------------------------------------------------------- sensitivity
# 1 V is crossed between -21 dBm (0.85 V) and -18 dBm (1.25 V), at
# -21 + 3 x 0.15 / 0.4 = -19.875 dBm.
test pce-21 {sensitivity interpolated in dB, in both row orders} -body {
    set pairs {{-24 0.6} {-21 0.85} {-18 1.25} {-15 1.7}}
    lmap result [list [tandem::pce::sensitivity $pairs] [tandem::pce::sensitivity [lreverse $pairs]]] {
        lassign $result level end
        list [format %.6g $level] $end
    }
} -result {{-19.875 0} {-19.875 0}}

test pce-22 {an output at 1 V on the lowest power is that power, flagged} -body {
    tandem::pce::sensitivity {{-36 1.05} {-33 1.3} {-30 1.6}}
} -result {-36 1}

test pce-23 {a garbled output row fails} -body {
    failure {tandem::pce::sensitivity {{-36 0.2} {-33 one}}}
} -result {pce: row '-33 one' is not a power and an output voltage}


# ---------------------------------------------------------------- bench inputs
# The benches read the load and its match before the device fit runs, and
# stop with one line on stderr.
set bench_env [list SIGNOFF_CORNER tt SIGNOFF_DIR [file normalize build/tests/pce_bench] \
                   SIGNOFF_NETLIST [file normalize netlists/rectifier.spice] SIGNOFF_HEADER /nonexistent]

test pce-24 {the pce bench without SIGNOFF_RLOAD stops with one line} -body {
    run {tclsh benches/pce.tcl designs/rect915_1meg.tcl} [concat $bench_env SIGNOFF_RLOAD {{}}]
} -result {1 {SIGNOFF_RLOAD is not set}}

test pce-25 {a load the match file lacks stops the pce bench with one line} -body {
    run {tclsh benches/pce.tcl designs/rect915_1meg.tcl} [concat $bench_env SIGNOFF_RLOAD 2meg]
} -result {1 {designs/rect915_1meg/match.tcl: no load 2meg in view schematic (1meg, 500k, 300k)}}

# The benches run from a scratch project whose match file names a corner
# the design lacks, or no corner; the design file is the default's.
proc scratch_project {name case} {
    set root [file normalize [scratch pce_$name]]
    file mkdir $root/designs/rect915_1meg
    file copy -force designs/rect915_1meg.tcl $root/designs/rect915_1meg.tcl
    file copy -force tests/cases/match/$case.tcl $root/designs/rect915_1meg/match.tcl
    return $root
}

test pce-35 {a match naming a corner the design lacks stops the pce and sens benches with one line} -body {
    set root [scratch_project nokit corner_nokit]
    set here [pwd]
    cd $root
    try {
        lmap bench {pce sens} {
            run [list tclsh $here/benches/$bench.tcl designs/rect915_1meg.tcl] [concat $bench_env SIGNOFF_RLOAD 1meg]
        }
    } finally {
        cd $here
    }
} -result {{1 {build/tests/pce_nokit/designs/rect915_1meg/match.tcl: load 1meg in view schematic: corner nokit is not a corner of the design (tt, ss_cold, ff_hot) nor grid}} {1 {build/tests/pce_nokit/designs/rect915_1meg/match.tcl: load 1meg in view schematic: corner nokit is not a corner of the design (tt, ss_cold, ff_hot) nor grid}}}

test pce-36 {a match naming no corner stops the pce bench with one line} -body {
    set root [scratch_project no_corner no_corner]
    set here [pwd]
    cd $root
    try {
        run [list tclsh $here/benches/pce.tcl designs/rect915_1meg.tcl] [concat $bench_env SIGNOFF_RLOAD 1meg]
    } finally {
        cd $here
    }
} -result {1 {build/tests/pce_no_corner/designs/rect915_1meg/match.tcl:7: key load 1meg: field corner is missing}}

# One view's match names a corner the design lacks and the other's is
# sound: the bench must stop on the view of the netlist it is given, in
# both orders, so it never takes one view's match for the other's.
test pce-40 {the pce bench takes the match of its netlist's view} -body {
    set here [pwd]
    set extracted [file normalize build/tests/pce_views/rectifier.spice]
    tandem::write_file $extracted "* rectifier, extracted by Magic\n.subckt rectifier rf out vss\nX0 n1 rf sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\n.ends\n"
    set text [tandem::read_file tests/cases/match/corner_nokit.tcl]
    set line [lsearch -inline -regexp [split $text \n] {^load 1meg}]
    set sound [string map {"nokit-18" "tt-18" "corner nokit" "corner tt   "} $line]
    set results {}
    foreach {name bad good netlist} [list ext_bad extracted schematic $extracted \
                                          sch_bad schematic extracted [file normalize netlists/rectifier.spice]] {
        set root [scratch_project $name corner_nokit]
        set lines [list [string map [list "view schematic" "view $bad"] $line] \
                       [string map [list "view schematic" "view $good"] $sound]]
        tandem::write_file $root/designs/rect915_1meg/match.tcl \
            [string map [list $line [join $lines \n]] $text]
        cd $root
        try {
            lappend results [run [list tclsh $here/benches/pce.tcl designs/rect915_1meg.tcl] \
                                 [concat [lreplace $bench_env 5 5 $netlist] SIGNOFF_RLOAD 1meg]]
        } finally {
            cd $here
        }
    }
    set results
} -result {{1 {build/tests/pce_ext_bad/designs/rect915_1meg/match.tcl: load 1meg in view extracted: corner nokit is not a corner of the design (tt, ss_cold, ff_hot) nor grid}} {1 {build/tests/pce_sch_bad/designs/rect915_1meg/match.tcl: load 1meg in view schematic: corner nokit is not a corner of the design (tt, ss_cold, ff_hot) nor grid}}}

# -20 dBm is 10 uW available: a point taking 8.4457 uW leaves 15.543 % of
# it reflected, one taking all of it none.
test pce-37 {the reflected share of a point by hand, and a garbled power fails} -body {
    list [format %.3f [tandem::pce::reflected -20 8.4457e-6]] [format %.3f [tandem::pce::reflected -20 1e-5]] \
        [failure {tandem::pce::reflected -20 none}] [failure {tandem::pce::reflected x 1e-5}]
} -result {15.543 0.000 {pce: the pin 'none' is not a number} {pce: the level 'x' is not a number}}

# ---------------------------------------------------------------- spared ends
# Rows {level vout pce}: the peak of 46 % at -18 dBm, 14.99 % at -12 dBm
# going up, and 0.99 V with 14.99 % at -24 dBm going down.
proc spare_rows {} {
    list {-18 2.7 46.0} {-15 3.2 33.0} {-12 3.4 14.99} {-21 1.5 30.0} {-24 0.99 14.99}
}

test pce-38 {a sweep leaves out the levels beyond a failed point only past the window's top or foot} -body {
    set on [dict create spare_ends 1]
    set rows [spare_rows]
    list [tandem::pce::spare $on $rows {-12 3.4 14.99} 1] \
        [tandem::pce::spare $on $rows {-12 3.4 15.0} 1] \
        [tandem::pce::spare $on $rows {-24 0.99 14.99} -1] \
        [tandem::pce::spare $on $rows {-24 1.0 14.99} -1] \
        [tandem::pce::spare $on $rows {-24 0.99 15.0} -1] \
        [tandem::pce::spare $on [list {-18 2.7 10.0} {-15 3.2 9.0}] {-18 2.7 10.0} 1] \
        [tandem::pce::spare $on $rows "" 1] \
        [tandem::pce::spare [dict create] $rows {-12 3.4 14.99} 1] \
        [tandem::pce::spare [dict create spare_ends 0] $rows {-12 3.4 14.99} 1]
} -result {1 0 1 0 0 0 0 0 0}

# Rows at every grid level but -6 and -3 dBm, with a refinement at
# -10.68 dBm that is no grid level; and rows at every level.
test pce-39 {the grid levels a sweep left out are those without a row} -body {
    set rows [lmap level [concat [lrange [tandem::pce::grid] 0 end-2] -10.68] {list $level 1.0 10.0}]
    list [tandem::pce::left_out $rows] \
        [tandem::pce::left_out [lmap level [tandem::pce::grid] {list $level 1.0 10.0}]]
} -result {{-6 -3} {}}

test pce-26 {a garbled load stops the sens bench with one line} -body {
    run {tclsh benches/sens.tcl designs/rect915_1meg.tcl} [concat $bench_env SIGNOFF_RLOAD 1mega]
} -result {1 {match: load '1mega' is not a SPICE value}}


# ---------------------------------------------------------------- prediction
# From 0.4 V at -21 dBm and 0.2 V at -24 dBm, -27 dBm is predicted at 0.1 V
# by the ratio, where the straight line gives 0 V. A value that changes sign
# or by more than four times takes the straight line.
test pce-27 {a start predicted through two neighbours stays on its side of zero} -body {
    set before [dict create state {0.4 -0.3 0.5 1.0} levels {}]
    set start [dict create state {0.2 0.1 0.1 0.2} levels {}]
    lmap value [dict get [tandem::pce::predicted $start -24 -27 $before] state] {format %.4g $value}
} -result {0.1 0.5 -0.3 -0.6}

test pce-29 {a ratio just inside a quarter to four is taken, and one just outside takes the straight line} -body {
    set before [dict create state {0.39 -0.1 0.41 -0.1} levels {}]
    set start [dict create state {0.1 -0.39 0.1 -0.41} levels {}]
    lmap value [dict get [tandem::pce::predicted $start -24 -27 $before] state] {format %.4g $value}
} -result {0.02564 -1.521 -0.21 -0.72}

test pce-28 {a start predicted from one neighbour scales by the root of the power step} -body {
    set start [dict create state {0.5 -0.2} levels {}]
    lmap value [dict get [tandem::pce::predicted $start -18 -15] state] {format %.4g $value}
} -result {0.7063 -0.2825}

# ---------------------------------------------------------------- warm retry
# tandem::rectifier::point and ::cold stand in as stubs: a start whose
# state is {far} fails as a point that does not converge, after 700
# timepoints in its rounds, and any other converges after 100 timepoints.
# A cold start is recorded and costs 50 timepoints of its bridge.
proc with_stubs {script} {
    rename tandem::rectifier::point saved_point
    rename tandem::rectifier::cold saved_cold
    proc tandem::rectifier::point {setup id watts start {jacobian ""} {limits ""}} {
        lappend ::attempts [dict get $start state]
        if {[dict get $start state] eq "far"} {
            set tandem::rectifier::spent($id) 700
            tandem::fail "newton: no convergence in 12 iterations"
        }
        return [dict create vout 2.0 pin 1e-5 pload 4e-6 timepoints 100 iterations 3 \
                    admittance {1e-4 7e-4} next [dict create state [dict get $start state]] jacobian J]
    }
    proc tandem::rectifier::cold {setup folder level} {
        lappend ::attempts cold
        return [list [dict create state cold] 50]
    }
    set ::attempts {}
    try {
        uplevel 1 $script
    } finally {
        rename tandem::rectifier::point {}
        rename tandem::rectifier::cold {}
        rename saved_point tandem::rectifier::point
        rename saved_cold tandem::rectifier::cold
    }
}

test pce-30 {a warm point through the match that fails starts again cold and counts both attempts} -body {
    with_stubs {
        lassign [tandem::pce::solve [dict create drive [dict create kind source]] p1 -24 \
                     [dict create state far] J folder] row
        list $::attempts [lindex $row 4]
    }
} -result {{far cold cold} 850}

test pce-31 {a warm point under the ideal drive that fails also starts again cold} -body {
    with_stubs {
        lassign [tandem::pce::solve [dict create drive [dict create kind ideal]] p1 -24 \
                     [dict create state far] J folder] row
        list $::attempts [lindex $row 4]
    }
} -result {{far cold cold} 850}

test pce-32 {a warm point that fails with no folder for a cold start stops with the failure} -body {
    with_stubs {
        failure {tandem::pce::solve [dict create drive [dict create kind source]] p1 -24 \
                     [dict create state far] J}
    }
} -result {newton: no convergence in 12 iterations}

test pce-33 {a warm point that converges is one attempt} -body {
    with_stubs {
        lassign [tandem::pce::solve [dict create drive [dict create kind source]] p1 -24 \
                     [dict create state near] J folder] row
        list $::attempts [lindex $row 4]
    }
} -result {near 100}

# With the count of tandem::steady spent, a failed warm point is the bench's
# end and starts nothing cold; one timepoint short of the count it still does.
test pce-34 {a warm point that fails once the bench's count is spent stops without a cold start} -body {
    with_stubs {
        set result {}
        foreach used {1000 999} {
            set ::attempts {}
            tandem::steady::hold 1000
            set tandem::steady::used $used
            lappend result [failure {tandem::pce::solve [dict create drive [dict create kind source]] p1 -24 \
                                         [dict create state far] J folder}] $::attempts
        }
        set result
    }
} -cleanup {
    set tandem::steady::budget ""
    set tandem::steady::used 0
} -result {{newton: no convergence in 12 iterations} far {no failure} {far cold cold}}

cleanupTests
