# ============================================================================
# study.tcl   compensation study with ideal sources in place of dividers
# ============================================================================

namespace eval tandem::study {
    variable mim_units 16
    variable hold      10e-12
    variable nodes     {n1 n2 n3 n4 n5 n6 n7}
}

# ---------------------------------------------------------------- bench
# The chain of the plan at one leaf cell unit a device. An ideal source sits
# between cathode and gate of M2 to M6 (gate lower) and between gate and vss
# of M1 (gate higher). M7 and M8 are diode-connected. With COMPENSATED 0 the
# sources are left out and every gate sits on its cathode, M1's on vss.
# LIMITER, a list of levels and units, puts that limiter on the output.
proc tandem::study::netlist {design corner {compensated 1} {limiter ""}} {
    variable mim_units
    variable hold
    variable nodes
    set settings [dict get $design corners $corner]
    set root $tandem::root

    set lines [list "* study chain at $corner" \
        [tandem::ngspice::header [dict get $design library] $settings] \
        ".temp [dict get $settings temp]" \
        ".option noinit [tandem::steady::options]" \
        ".include $root/cells/rect_stage_p.spice" \
        ".include $root/cells/rect_stage_n.spice" \
        ".include $root/cells/mim_unit.spice" \
        ".param amp=0.1 vcomp=0 vcomp1=0" \
        ".param vn1=0 vn2=0 vn3=0 vn4=0 vn5=0 vn6=0 vn7=0 vout=0" \
        "" \
        "* drive" \
        "Vrf rf 0 sin(0 {amp} [dict get $design band_hz])" \
        "" \
        "* chain"]
    if {$compensated} {
        lappend lines "X1 0 n1 g1 0 rect_stage_n" "Vg1 g1 0 {vcomp1}"
    } else {
        lappend lines "X1 0 n1 0 0 rect_stage_n"
    }
    set anode n1
    foreach index {2 3 4 5 6} {
        set cathode n$index
        if {$compensated} {
            lappend lines "X$index $anode $cathode g$index $cathode rect_stage_p" \
                "Vg$index $cathode g$index {vcomp}"
        } else {
            lappend lines "X$index $anode $cathode $cathode $cathode rect_stage_p"
        }
        set anode $cathode
    }
    lappend lines "X7 n6 n7 n7 n7 rect_stage_p" "X8 n7 out out out rect_stage_p" "" \
        "* coupling capacitors, odd nodes to rf and even nodes to vss"
    foreach node $nodes {
        set index [string range $node 1 end]
        set other [expr {$index % 2 ? "rf" : "0"}]
        for {set unit 1} {$unit <= $mim_units} {incr unit} {
            lappend lines "XC${index}_$unit $node $other mim_unit"
        }
    }
    set conditions {}
    foreach node [concat $nodes out] {
        lappend conditions "v($node)={v$node}"
    }
    if {$limiter ne ""} {
        lappend lines "" "* limiter" ".include $root/cells/lim_stage_p.spice" \
            [tandem::limiter::netlist {*}$limiter] "Xlim out 0 limiter"
    }
    lappend lines "" "* load and hold capacitor" \
        "Rload out 0 [dict get $design rload_ohm]" \
        "Chold out 0 $hold" \
        "" \
        ".ic [join $conditions]" \
        ".end"
    return [join $lines \n]\n
}

proc tandem::study::bench {design target} {
    variable nodes
    set states {}
    foreach node $nodes {
        lappend states [dict create param v$node node $node kind node]
    }
    lappend states [dict create param vout node out kind output]
    lappend states [dict create param amp node rf kind drive]
    return [dict create period [expr {1.0 / [dict get $design band_hz]}] states $states \
                input rf source vrf output out rload [dict get $design rload_ohm] \
                target $target]
}

# A Dickson chain at a guessed efficiency of 30 %: the output shared evenly
# over the eight devices, and an amplitude of one device's share plus a
# drop of 0.5 V, near what the chain shows at -14 dBm at every corner.
proc tandem::study::estimate {design target} {
    set output [expr {sqrt(0.3 * $target * [dict get $design rload_ohm])}]
    set state {}
    foreach index {1 2 3 4 5 6 7 8} {
        lappend state [expr {$output * $index / 8.0}]
    }
    lappend state [expr {$output / 8.0 + 0.5}]
    return $state
}

# ---------------------------------------------------------------- grid
namespace eval tandem::study {
    variable threshold 15.0
    variable margin    2.0
}

proc tandem::study::value {number} {
    set text [format %.4f $number]
    regsub {\.?0+$} $text "" text
    return [expr {$text in {"" "-"} ? 0 : $text}]
}

# ---------------------------------------------------------------- column
# One compensation setting over the power grid in one ngspice process, on
# DECK, a bench whose states are those of tandem::study::bench. The
# sweep starts cold at START, where every corner conducts well enough for
# the estimate to converge, rises to TOP, then falls to BOTTOM and on until
# PCE drops below the threshold, because on these devices the lower edge of
# the window lies below BOTTOM. Each point starts from a straight line
# through its two neighbours in dB, or from the one neighbour scaled by the
# square root of the power step (tandem::study::guess).
proc tandem::study::column {design deck folder vcomp vcomp1} {
    variable threshold
    foreach {name key} {start study_start_dbm bottom study_bottom_dbm top study_top_dbm floor study_floor_dbm
                        step study_step_db} {
        set $name [tandem::design::grid $design $key]
    }
    set id [tandem::spice::start $folder $deck]
    try {
        tandem::spice::exchange $id "alterparam vcomp=$vcomp\nalterparam vcomp1=$vcomp1"
        set rows {}
        set anchor ""
        foreach direction {1 -1} {
            set state ""
            set jacobian ""
            set before ""
            if {$direction > 0} {
                set levels {}
                for {set level $start} {$level <= $top} {incr level $step} {
                    lappend levels $level
                }
            } else {
                lassign $anchor state jacobian previous
                set before ""
                set levels {}
                for {set level [expr {$start - $step}]} {$level >= $floor} {incr level -$step} {
                    lappend levels $level
                }
            }
            foreach level $levels {
                set target [tandem::power::watts $level]
                set solved $state
                if {$state eq ""} {
                    set state [estimate $design $target]
                } else {
                    set state [guess $state $before $target $previous]
                }
                set before $solved
                set point [tandem::steady::point $id [bench $design $target] $state $jacobian]
                set state [dict get $point state]
                set jacobian [dict get $point jacobian]
                set previous $target
                if {$anchor eq ""} {
                    set anchor [list $state $jacobian $target]
                }
                set pce [tandem::power::pce [dict get $point pload] [dict get $point pin]]
                lappend rows [list $level [dict get $point vout] $pce [lindex $state end] \
                                  [dict get $point iterations] [dict get $point timepoints] \
                                  [dict get $point means]]
                if {$direction < 0 && $level <= $bottom && $pce < $threshold} {
                    break
                }
            }
        }
    } finally {
        tandem::spice::stop $id
    }
    return [lsort -real -index 0 $rows]
}

# The start of the next point from STATE, solved at PREVIOUS watts, and
# BEFORE, the state solved a step before it, or empty: the straight line
# through the two, or STATE scaled by the square root of the power ratio.
# The drive's amplitude, the last state, must stay above zero: on a grid of
# 6 dB or more the line falls through zero on the way down (at 8 dB it
# gives minus half the amplitude), so the scaled start is taken there.
proc tandem::study::guess {state before target previous} {
    if {$before ne ""} {
        if {[llength $before] != [llength $state]} {
            tandem::fail "study: a start from states of [llength $state] and [llength $before] values"
        }
        set line [lmap item $state old $before {expr {2.0 * $item - $old}}]
        if {[lindex $line end] > 0.0} {
            return $line
        }
    }
    set scale [expr {sqrt($target / $previous)}]
    return [lmap item $state {expr {$item * $scale}}]
}

# ---------------------------------------------------------------- window
# ROWS are {pin_dbm pce} pairs in either order. The window is the widest
# contiguous stretch with PCE at the threshold or above, its edges
# interpolated in dB. An edge on the end of the grid is that end, a lower
# bound, and is flagged; so is a peak on the end.
proc tandem::study::window {rows} {
    variable threshold
    set points {}
    foreach row $rows {
        lassign $row level pce
        if {![tandem::number $level] || ![tandem::number $pce]} {
            tandem::fail "study: row '$row' is not a power and a PCE"
        }
        lappend points [list $level $pce]
    }
    set points [lsort -real -index 0 $points]
    set count [llength $points]
    if {$count < 2} {
        tandem::fail "study: $count points, at least 2 needed for a window"
    }
    set result [dict create width 0.0 low "" high "" low_end 0 high_end 0]

    # peak
    set best 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $points $k 1] > [lindex $points $best 1]} {
            set best $k
        }
    }
    dict set result peak [lindex $points $best 1]
    dict set result peak_dbm [lindex $points $best 0]
    dict set result peak_end [expr {$best == 0 || $best == $count - 1}]

    # stretches
    set k 0
    while {$k < $count} {
        if {[lindex $points $k 1] < $threshold} {
            incr k
            continue
        }
        set first $k
        while {$k + 1 < $count && [lindex $points $k+1 1] >= $threshold} {
            incr k
        }
        set last $k
        incr k
        if {$first == 0} {
            set low [lindex $points 0 0]
        } else {
            set low [crossing [lindex $points $first-1] [lindex $points $first]]
        }
        if {$last == $count - 1} {
            set high [lindex $points end 0]
        } else {
            set high [crossing [lindex $points $last] [lindex $points $last+1]]
        }
        if {$high - $low > [dict get $result width]} {
            dict set result width [expr {$high - $low}]
            dict set result low $low
            dict set result high $high
            dict set result low_end [expr {$first == 0}]
            dict set result high_end [expr {$last == $count - 1}]
        }
    }
    return $result
}

proc tandem::study::crossing {a b} {
    variable threshold
    lassign $a x0 y0
    lassign $b x1 y1
    return [expr {$x0 + ($threshold - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# The {pin_dbm pce} pairs of table rows.
proc tandem::study::curve {rows} {
    set pairs {}
    foreach row $rows {
        lassign $row level vout pce
        lappend pairs [list $level $pce]
    }
    return $pairs
}

# COLUMNS are {value rows} pairs. The optimum has the widest window, and
# the higher peak breaks a tie.
proc tandem::study::pick {columns} {
    set best ""
    foreach column $columns {
        lassign $column value rows
        set window [window [curve $rows]]
        dict set window value $value
        if {$best eq ""
            || [dict get $window width] > [dict get $best width]
            || ([dict get $window width] == [dict get $best width]
                && [dict get $window peak] > [dict get $best peak])} {
            set best $window
        }
    }
    if {$best eq ""} {
        tandem::fail "study: no column to pick from"
    }
    return $best
}

# The stretch of compensation around the best peak that keeps the peak
# within MARGIN points of it, its edges interpolated between columns.
proc tandem::study::band {columns} {
    variable margin
    set peaks {}
    foreach column $columns {
        lassign $column value rows
        lappend peaks [list $value [dict get [window [curve $rows]] peak]]
    }
    set peaks [lsort -real -index 0 $peaks]
    set best 0
    for {set k 1} {$k < [llength $peaks]} {incr k} {
        if {[lindex $peaks $k 1] > [lindex $peaks $best 1]} {
            set best $k
        }
    }
    set floor [expr {[lindex $peaks $best 1] - $margin}]
    set edges {}
    set ends {}
    foreach step {-1 1} {
        set k $best
        while {$k + $step >= 0 && $k + $step < [llength $peaks]
               && [lindex $peaks $k+$step 1] >= $floor} {
            incr k $step
        }
        if {$k + $step < 0 || $k + $step >= [llength $peaks]} {
            lappend edges [lindex $peaks $k 0]
            lappend ends 1
        } else {
            lassign [lindex $peaks $k] x0 y0
            lassign [lindex $peaks $k+$step] x1 y1
            lappend edges [expr {$x0 + ($floor - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            lappend ends 0
        }
    }
    return [dict create low [lindex $edges 0] high [lindex $edges 1] \
                low_end [lindex $ends 0] high_end [lindex $ends 1] \
                best [lindex $peaks $best 0] peak [lindex $peaks $best 1]]
}

# ---------------------------------------------------------------- sweep
# M1's source follows the PMOS value plus the fitted threshold gap, so that
# M1 is driven like the PMOS devices until its own sweep.
proc tandem::study::tracked {vcomp fitted} {
    set gap [expr {[dict get $fitted nfet vth] - [dict get $fitted pfet vth]}]
    return [value [expr {max(0.0, $vcomp + $gap)}]]
}

proc tandem::study::around {center step count} {
    set values {}
    for {set k -$count} {$k <= $count} {incr k} {
        set candidate [expr {$center + $k * $step}]
        if {$candidate >= -1e-9 && $k != 0} {
            lappend values [value [expr {max(0.0, $candidate)}]]
        }
    }
    return $values
}

proc tandem::study::sweep {design build jobs {limiter ""}} {
    set reach [tandem::design::grid $design study_m1_reach]
    set coarse [tandem::design::grid $design study_coarse_v]
    set fine [tandem::design::grid $design study_fine_v]
    set corners [dict keys [dict get $design corners]]
    set fitted [tandem::fit::devices $design $corners $build $jobs]
    set table [dict create]

    # PMOS, coarse then fine around the best
    set wanted {}
    foreach corner $corners {
        set devices [dict get $fitted $corner]
        set limit [expr {max([dict get $devices pfet vth], 0.15)}]
        for {set k 0} {$k * $coarse <= $limit + $coarse / 2} {incr k} {
            set vcomp [value [expr {$k * $coarse}]]
            lappend wanted [list $corner pmos $vcomp [tracked $vcomp $devices]]
        }
    }
    set table [columns $design $build $jobs $table $wanted $limiter]
    set wanted {}
    foreach corner $corners {
        set best [dict get [pick [select $table $corner pmos]] value]
        foreach vcomp [around $best $fine 2] {
            lappend wanted [list $corner pmos $vcomp [tracked $vcomp [dict get $fitted $corner]]]
        }
    }
    set table [columns $design $build $jobs $table $wanted $limiter]

    # M1 around its tracked value at the PMOS optimum, coarse then fine
    set wanted {}
    foreach corner $corners {
        set optimum [dict get [pick [select $table $corner pmos]] value]
        set center [tracked $optimum [dict get $fitted $corner]]
        foreach vcomp1 [around $center $coarse $reach] {
            lappend wanted [list $corner m1 $optimum $vcomp1]
        }
    }
    set table [columns $design $build $jobs $table $wanted $limiter]
    set wanted {}
    foreach corner $corners {
        set optimum [dict get [pick [select $table $corner pmos]] value]
        set best [dict get [pick [select $table $corner m1 $optimum]] value]
        foreach vcomp1 [around $best $fine 2] {
            lappend wanted [list $corner m1 $optimum $vcomp1]
        }
    }
    return [columns $design $build $jobs $table $wanted $limiter]
}

# Runs the columns of WANTED that TABLE lacks, one job a column.
proc tandem::study::columns {design build jobs table wanted {limiter ""}} {
    set work {}
    set pending [dict create]
    foreach key $wanted {
        lassign $key corner stage vcomp vcomp1
        if {[seen $table $corner $vcomp $vcomp1]} {
            continue
        }
        set name $corner/p${vcomp}_m$vcomp1
        set folder [file join $build runs study $corner p${vcomp}_m$vcomp1]
        lappend work [list $name [list tandem::study::column $design [netlist $design $corner 1 $limiter] \
                                      $folder $vcomp $vcomp1]]
        dict set pending $name $key
    }
    if {[llength $work] == 0} {
        return $table
    }
    set results [tandem::spice::pool $work $jobs]
    dict for {name rows} $results {
        dict set table [dict get $pending $name] $rows
    }
    return $table
}

proc tandem::study::seen {table corner vcomp vcomp1} {
    foreach key [dict keys $table] {
        lassign $key other stage first second
        if {$other eq $corner && $first == $vcomp && $second == $vcomp1} {
            return 1
        }
    }
    return 0
}

# Columns of one corner as {value rows}: the PMOS sweep by its value, or the
# M1 sweep at PMOS value VCOMP by M1's value, with the PMOS column it shares.
proc tandem::study::select {table corner stage {vcomp ""}} {
    set columns {}
    dict for {key rows} $table {
        lassign $key other kind first second
        if {$other ne $corner} {
            continue
        }
        if {$stage eq "pmos" && $kind eq "pmos"} {
            lappend columns [list $first $rows]
        } elseif {$stage eq "m1" && $first == $vcomp} {
            lappend columns [list $second $rows]
        }
    }
    return $columns
}

# ---------------------------------------------------------------- table
namespace eval tandem::study {
    variable fields {corner stage vcomp vcomp1 pin_dbm vout_v pce_pct amp_v iterations timepoints}
}

proc tandem::study::write_table {path design table command {limiter ""}} {
    variable fields
    set rows {}
    foreach key [lsort [dict keys $table]] {
        foreach row [dict get $table $key] {
            lappend rows [concat $key [lrange $row 0 5]]
        }
    }
    set notes {
        "PCE is the delivered form, DC load power over the power the chain takes"
        "at the fundamental. vcomp is the PMOS compensation of M2 to M6, vcomp1"
        "M1's, both in V. iterations and timepoints are those of each point."
    }
    if {$limiter ne ""} {
        lappend notes "The output carries the record's limiter,\
                       [lindex $limiter 0] levels of [lindex $limiter 1] lim_stage_p units."
    }
    tandem::table::write $path "compensation study of [dict get $design name]" $command \
        $notes $fields $rows 4 {pin_dbm iterations timepoints}
}

proc tandem::study::read_table {path} {
    variable fields
    set table [dict create]
    foreach row [tandem::table::read $path $fields 2 "study table"] {
        lassign $row corner stage vcomp vcomp1
        if {$stage ni {pmos m1}} {
            tandem::fail "[tandem::shown $path]:[lindex $row end]: stage $stage is not pmos or m1"
        }
        dict lappend table [list $corner $stage $vcomp $vcomp1] [lrange $row 4 end-1]
    }
    return $table
}

# ---------------------------------------------------------------- optimum
proc tandem::study::optimum {table corner} {
    set pmos [select $table $corner pmos]
    if {[llength $pmos] == 0} {
        tandem::fail "study: no PMOS column at $corner"
    }
    set best [pick $pmos]
    set vcomp [dict get $best value]
    set m1 [select $table $corner m1 $vcomp]
    set chosen [pick $m1]
    return [dict create vcomp $vcomp vcomp_band [band $pmos] \
                vcomp1 [dict get $chosen value] vcomp1_band [band $m1] window $chosen]
}

# The study lines of the sizing record.
proc tandem::study::record {design table} {
    set corners {}
    foreach key [dict keys $table] {
        if {[lindex $key 0] ni $corners} {
            lappend corners [lindex $key 0]
        }
    }
    set lines {}
    foreach corner [dict keys [dict get $design corners]] {
        if {$corner ni $corners} {
            tandem::fail "study: the table has no column at corner $corner"
        }
        set result [optimum $table $corner]
        set window [dict get $result window]
        lappend lines ""
        foreach name {vcomp vcomp1} {
            set band [dict get $result ${name}_band]
            lappend lines [format "study %-8s %-13s %s" $corner $name [dict get $result $name]]
            lappend lines [format "study %-8s %-13s %s %s%s" $corner ${name}_band \
                               [tandem::sig4 [dict get $band low]] [tandem::sig4 [dict get $band high]] \
                               [ends [dict get $band low_end] [dict get $band high_end]]]
        }
        lappend lines [format "study %-8s %-13s %s" $corner peak_pct [tandem::sig4 [dict get $window peak]]]
        lappend lines [format "study %-8s %-13s %s%s" $corner peak_dbm [dict get $window peak_dbm] \
                           [expr {[dict get $window peak_end] ? " end" : ""}]]
        if {[dict get $window width] > 0} {
            lappend lines [format "study %-8s %-13s %s" $corner window_db [tandem::sig4 [dict get $window width]]]
            lappend lines [format "study %-8s %-13s %s %s%s" $corner window_dbm \
                               [tandem::sig4 [dict get $window low]] [tandem::sig4 [dict get $window high]] \
                               [ends [dict get $window low_end] [dict get $window high_end]]]
        } else {
            lappend lines [format "study %-8s %-13s %s" $corner window_db 0]
        }
    }
    return $lines
}

proc tandem::study::ends {low high} {
    set words {}
    if {$low} {
        lappend words low_end
    }
    if {$high} {
        lappend words high_end
    }
    return [expr {[llength $words] ? " [join $words]" : ""}]
}

# ---------------------------------------------------------------- plot
# A gnuplot script for each corner: PCE against input power, one curve for
# each PMOS compensation.
proc tandem::study::plot {table corner data output} {
    set lines [list \
        "set terminal svg size 720,480 font 'Helvetica,12'" \
        "set output '$output'" \
        "set datafile separator '\\t'" \
        "set title 'Study chain at $corner, PCE (delivered form) against input power' noenhanced" \
        "set xlabel 'input power (dBm)'" \
        "set ylabel 'PCE (%)'" \
        "set key outside right title 'PMOS V (M1 V)'" \
        "set grid" \
        "set yrange \[0:*\]"]
    set curves {}
    foreach column [lsort -real -index 0 [select $table $corner pmos]] {
        set vcomp [lindex $column 0]
        set vcomp1 ""
        dict for {key rows} $table {
            lassign $key other stage first second
            if {$other eq $corner && $stage eq "pmos" && $first == $vcomp} {
                set vcomp1 $second
            }
        }
        lappend curves "'$data' using (strcol(1) eq '$corner' && strcol(2) eq 'pmos' && strcol(3) eq '$vcomp' ? \$5 : 1/0):7 with linespoints title '$vcomp ($vcomp1)'"
    }
    lappend lines "plot [join $curves {, }]"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- step
# With RECORD, the limiter is that record's, none where it holds none;
# without, the committed record's.
proc tandem::study::main {design build jobs command {record ""}} {
    set limiter [tandem::record::stack $design $record]
    set table [sweep $design $build $jobs $limiter]
    set path [file join $build study [dict get $design name] study.tsv]
    write_table $path $design $table $command $limiter
    puts stderr "study: [tandem::shown $path]"
    set table [read_table $path]
    foreach corner [dict keys [dict get $design corners]] {
        set result [optimum $table $corner]
        puts "$corner.vcomp = [dict get $result vcomp]"
        puts "$corner.vcomp1 = [dict get $result vcomp1]"
        puts "$corner.peak_pct = [tandem::sig4 [dict get $result window peak]]"
        puts "$corner.window_db = [tandem::sig4 [dict get $result window width]]"
    }
}

