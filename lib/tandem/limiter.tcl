# ============================================================================
# limiter.tcl   output limiter, its bounds, sizing and startup
# ============================================================================
# The limiter is a stack of LEVELS diode-connected pfet_01v8 levels from out
# to vss, each level UNITS parallel lim_stage_p cells with its well on its
# own source, so that no terminal pair sees more than one level's drop.

namespace eval tandem::limiter {
    variable grid {levels {2 3 4} units {2 4 6 10 16 24}}
    variable pce_margin    5.0
    variable window_margin 3.0
    variable ratings {fet_1v8 1.95 mim 5.0}
    variable share 0.01
    variable stress_levels {-22 -19 -16 -14}
    variable top -5
    variable sensitivity 1.0
}

# ---------------------------------------------------------------- netlist
proc tandem::limiter::netlist {levels units} {
    foreach {name value} [list levels $levels units $units] {
        if {![tandem::number $value] || $value != round($value) || $value < 1} {
            tandem::fail "limiter: $name '$value' is not a whole number of at least 1"
        }
    }
    set lines [list ".subckt limiter top bottom"]
    set upper top
    for {set level 1} {$level <= $levels} {incr level} {
        set lower [expr {$level == $levels ? "bottom" : "l$level"}]
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines "XL${level}_$unit $upper $lower $lower $upper lim_stage_p"
        }
        set upper $lower
    }
    lappend lines ".ends limiter"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- checks
# An onset inside both bounds passes, one outside either fails.
proc tandem::limiter::inside {onset lower upper} {
    expr {$onset >= $lower && $onset <= $upper}
}

# PAIRS of {v i} of the stack in rising voltage. The onset is where the
# stack draws the load's own current, V / R.
proc tandem::limiter::onset {pairs rload} {
    set previous ""
    foreach pair $pairs {
        lassign $pair v i
        set excess [expr {$i - $v / $rload}]
        if {$previous ne "" && $excess >= 0 && [lindex $previous 2] < 0} {
            lassign $previous v0 i0 e0
            return [expr {$v0 + (0 - $e0) * ($v - $v0) / ($excess - $e0)}]
        }
        set previous [list $v $i $excess]
    }
    tandem::fail "limiter: the stack never draws the load's current on its sweep"
}

proc tandem::limiter::interpolate {pairs x {column 0}} {
    set other [expr {1 - $column}]
    set previous ""
    foreach pair $pairs {
        if {$previous ne "" && [lindex $previous $column] <= $x && [lindex $pair $column] >= $x} {
            set x0 [lindex $previous $column]
            set x1 [lindex $pair $column]
            set y0 [lindex $previous $other]
            set y1 [lindex $pair $other]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
        set previous $pair
    }
    tandem::fail "limiter: $x is outside the sweep"
}

# The output at which the stack alone takes POWER, where I(V) V = POWER.
proc tandem::limiter::hold {pairs power} {
    set product {}
    foreach pair $pairs {
        lassign $pair v i
        lappend product [list $v [expr {$v * $i}]]
    }
    return [interpolate $product $power 1]
}

# ---------------------------------------------------------------- bounds
# The lower bound of a corner from the chain's node rows {pin vout pce}: the
# output at which PCE first reaches the peak row plus its margin, or at which
# the window's top, read as V^2 / (R P) = 15 %, lies the window row plus its
# margin above the window's lower edge, whichever is higher.
proc tandem::limiter::lower {rows rload} {
    variable pce_margin
    variable window_margin
    set rows [lsort -real -index 0 $rows]
    set needed [expr {30.0 + $pce_margin}]
    set previous ""
    set by_pce ""
    foreach row $rows {
        lassign $row level vout pce
        if {$previous ne "" && [lindex $previous 2] < $needed && $pce >= $needed} {
            lassign $previous l0 v0 p0
            set by_pce [expr {$v0 + ($needed - $p0) * ($vout - $v0) / ($pce - $p0)}]
            break
        }
        set previous $row
    }
    if {$by_pce eq ""} {
        tandem::fail "limiter: the chain's PCE never reaches $needed % on its grid"
    }
    set window [tandem::study::window [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    if {[dict get $window width] == 0} {
        tandem::fail "limiter: the chain has no 15 % window"
    }
    set top [expr {[dict get $window low] + 12.0 + $window_margin}]
    set by_window [expr {sqrt($tandem::study::threshold / 100.0 * $rload * [tandem::power::watts $top])}]
    return [expr {max($by_pce, $by_window)}]
}

# The upper bound of a corner from stress points {vout fet mim} of the
# chain without a limiter: the output at which the first kind reaches its
# rating, straight through the two points around it or past the last two.
proc tandem::limiter::upper {points} {
    variable ratings
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        tandem::fail "limiter: [llength $points] stress points, at least 2 needed"
    }
    set bound Inf
    foreach kind {fet_1v8 mim} column {1 2} {
        set rating [dict get $ratings $kind]
        set pair [lrange $points end-1 end]
        for {set k 1} {$k < [llength $points]} {incr k} {
            if {[lindex $points $k $column] >= $rating} {
                set pair [lrange $points $k-1 $k]
                break
            }
        }
        lassign [lindex $pair 0] v0
        lassign [lindex $pair 1] v1
        set s0 [lindex $pair 0 $column]
        set s1 [lindex $pair 1 $column]
        if {$s1 <= $s0} {
            tandem::fail "limiter: the $kind stress does not rise with the output"
        }
        set bound [expr {min($bound, $v0 + ($rating - $s0) * ($v1 - $v0) / ($s1 - $s0))}]
    }
    return $bound
}

# ---------------------------------------------------------------- stack
proc tandem::limiter::stack_runs {design build candidates} {
    set root $tandem::root
    set runs {}
    foreach candidate $candidates {
        lassign $candidate levels units
        foreach corner [dict keys [dict get $design corners]] {
            set settings [dict get $design corners $corner]
            lappend runs [dict create name stack/$corner/${levels}x$units \
                folder [file join $build runs limiter stack $corner ${levels}x$units] \
                title "limiter stack at $corner" \
                header [tandem::ngspice::header [dict get $design library] $settings] \
                temp [dict get $settings temp] \
                body [join [list ".include $root/cells/lim_stage_p.spice" \
                    [netlist $levels $units] "Vtop top 0 0" "Xlim top 0 limiter" \
                    ".control" "set wr_singlescale" "set wr_vecnames" \
                    "dc Vtop 8 0.2 -0.01" "let current = -i(vtop)" \
                    "wrdata sweep.dat current" ".endc"] \n] \
                values {} tables sweep.dat]
        }
    }
    return $runs
}

# ---------------------------------------------------------------- startup
# The 90 % crossing of the output from a cold start, every state at 0 V and
# the drive at the amplitude found for the same bench's steady state. The
# stop that ends the run at the crossing prints three lines of its own,
# which are expected.
proc tandem::limiter::t90 {id bench amplitude final periods} {
    set period [dict get $bench period]
    set step [format %.12e [expr {$period / [tandem::steady::step_count $bench]}]]
    set stop [format %.12e [expr {$periods * $period}]]
    set lines {}
    foreach spec [dict get $bench states] {
        set value [expr {[dict get $spec kind] eq "drive" ? $amplitude : 0.0}]
        lappend lines "alterparam [dict get $spec param]=[format %.12g $value]"
    }
    set level [format %.9g [expr {0.9 * $final}]]
    set node v([dict get $bench output])
    # The run stops at the crossing, and only the output is kept. PERIODS
    # bounds a run that never crosses, which then fails its measure.
    lappend lines reset "save $node" "stop when $node > $level" "tran $step $stop 0 $step" \
        "rusage tranpoints" "meas tran t90 when $node=$level rise=1" \
        "destroy all" "delete all" "save all"
    set output [tandem::spice::exchange $id [join $lines \n] \
                    {{^\d+ : condition met: stop} {^doAnalyses: pause requested$} \
                     {^tran simulation interrupted$}}]
    if {![regexp {Transient timepoints = (\d+)} $output -> timepoints]} {
        tandem::fail "startup: no timepoint count in the output"
    }
    if {[catch {tandem::ngspice::named $output t90 {^\s*(\S+)\s*=\s*(\S+)}} values]} {
        tandem::fail "startup: $values"
    }
    return [list [dict get $values t90] $timepoints]
}

# ---------------------------------------------------------------- step
namespace eval tandem::limiter {
    variable startup_level -10
    variable startup_periods 60000
    variable stress_fields {limiter corner pin_dbm vout_v fet_1v8_v fet_device fet_pair mim_v
                            mim_device mim_pair iterations timepoints}
    variable stack_fields {levels units corner onset_v sens_v sens_current_a hold_v sink_current_a}
    variable bound_fields {corner lower_v upper_v sens_v sink_power_w}
    variable startup_fields {corner final_v t90_us timepoints}
    variable node_fields {corner levels units pin_dbm n1 n2 n3 n4 n5 n6 n7 out pce_pct amp_v
                          iterations timepoints}
}

# The record's study, chain and node lines, which the limiter is sized from.
proc tandem::limiter::inputs {design {path ""}} {
    if {$path eq ""} {
        set path [file join $tandem::root designs [dict get $design name] record.tcl]
    }
    set record [tandem::record::parse $path]
    set chain [dict get $record chain]
    set sizes [dict create]
    foreach field $tandem::chain::fields {
        dict set sizes $field [lindex [dict get $chain $field] 0]
    }
    set result [dict create sizes $sizes study [dict get $record study] nodes [dict create]]
    dict for {corner levels} [dict get $record nodes] {
        set rows {}
        dict for {level values} $levels {
            lappend rows [list $level [lindex $values 7] [lindex $values 8]]
        }
        dict set result nodes $corner [lsort -real -index 0 $rows]
    }
    return $result
}

proc tandem::limiter::stress_job {design corner sizes limiter build level compensation} {
    lassign $compensation vcomp vcomp1
    set label [expr {$limiter eq "" ? "none" : [join $limiter x]}]
    set result [tandem::stress::measure $design [tandem::chain::deck $design $corner $sizes $limiter] \
                    [tandem::chain::circuit $sizes $limiter] \
                    [file join $build runs limiter stress $label $corner $level] $level $vcomp $vcomp1]
    set worst [dict get $result worst]
    set point [dict get $result point]
    return [list $label $corner $level [dict get $point vout] \
                [dict get $worst fet_1v8 value] [dict get $worst fet_1v8 device] \
                [join [dict get $worst fet_1v8 pair] /] \
                [dict get $worst mim value] [dict get $worst mim device] \
                [join [dict get $worst mim pair] /] \
                [dict get $point iterations] [dict get $point timepoints]]
}

proc tandem::limiter::startup_job {design corner sizes limiter build} {
    variable startup_level
    variable startup_periods
    set deck [tandem::chain::deck $design $corner $sizes $limiter]
    set id [tandem::spice::start [file join $build runs limiter startup $corner] $deck]
    try {
        # Every compensated gate on its cathode and M1's on vss.
        tandem::spice::exchange $id "alterparam vcomp=0\nalterparam vcomp1=0"
        set target [tandem::power::watts $startup_level]
        set bench [tandem::study::bench $design $target]
        set point [tandem::steady::point $id $bench [tandem::study::estimate $design $target]]
        set final [dict get $point vout]
        lassign [t90 $id $bench [lindex [dict get $point state] end] $final $startup_periods] t90 timepoints
    } finally {
        tandem::spice::stop $id
    }
    return [list $corner $final [expr {$t90 * 1e6}] $timepoints]
}

# Candidates as dicts with their figures at every corner; VALID when every
# corner holds: the onset inside its bounds, the current at the
# sensitivity point within SHARE of the load's, and the output held at the
# top of the range below the upper bound.
proc tandem::limiter::evaluate {stack bounds rload} {
    variable share
    set candidates [dict create]
    foreach row $stack {
        lassign $row levels units corner onset sens current hold sink
        set key [list $levels $units]
        lassign [dict get $bounds $corner] lower upper
        set ok [expr {[inside $onset $lower $upper] && $current <= $share * $sens / $rload
                      && $hold <= $upper}]
        if {![dict exists $candidates $key]} {
            dict set candidates $key [dict create levels $levels units $units valid 1 corners {}]
        }
        dict set candidates $key corners $corner [list $onset $current $hold $sink]
        if {!$ok} {
            dict set candidates $key valid 0
        }
    }
    return $candidates
}

# The valid stack with the widest margin, the smallest over the corners of
# the onset's height above the lower bound and the held output's depth below
# the upper bound. The smaller stack breaks a tie.
proc tandem::limiter::choose {candidates bounds} {
    set best ""
    dict for {key candidate} $candidates {
        if {![dict get $candidate valid]} {
            continue
        }
        lassign $key levels units
        set margin Inf
        dict for {corner figures} [dict get $candidate corners] {
            lassign $figures onset current hold
            lassign [dict get $bounds $corner] lower upper
            set margin [expr {min($margin, $onset - $lower, $upper - $hold)}]
        }
        set size [expr {$levels * $units}]
        if {$best eq "" || $margin > [lindex $best 0]
            || ($margin == [lindex $best 0] && $size < [lindex $best 1])} {
            set best [list $margin $size $levels $units]
        }
    }
    if {$best eq ""} {
        tandem::fail "limiter: no stack of the grid holds every corner inside its bounds"
    }
    return [lrange $best 2 3]
}

# The chain and study are those of the record in RECORD, the committed
# record by default.
proc tandem::limiter::main {design build jobs command {record ""}} {
    variable grid
    variable stress_levels
    variable top
    variable sensitivity
    variable stress_fields
    variable stack_fields
    variable bound_fields
    variable startup_fields
    variable node_fields
    set name [dict get $design name]
    set folder [file join $build limiter $name]
    set rload [dict get $design rload_ohm]
    set corners [dict keys [dict get $design corners]]
    if {$record eq ""} {
        set record [file join $tandem::root designs [dict get $design name] record.tcl]
    }
    tandem::needs limiter $record "record (the study and the chain)"
    set in [inputs $design $record]
    set sizes [dict get $in sizes]
    set compensation [dict create]
    foreach corner $corners {
        dict set compensation $corner [list [lindex [dict get $in study $corner vcomp] 0] \
                                           [lindex [dict get $in study $corner vcomp1] 0]]
    }

    # the chain without a limiter
    set work {}
    foreach corner $corners {
        foreach level [concat $stress_levels $top] {
            lappend work [list none/$corner/$level [list tandem::limiter::stress_job $design $corner \
                $sizes "" $build $level [dict get $compensation $corner]]]
        }
    }
    set stress [dict values [tandem::spice::pool $work $jobs]]

    # bounds
    set bounds [dict create]
    set bound_rows {}
    foreach corner $corners {
        set nodes [dict get $in nodes $corner]
        set points {}
        foreach row $stress {
            lassign $row label other level vout fet device pair mim
            if {$other eq $corner && $level in $stress_levels} {
                lappend points [list $vout $fet $mim]
            }
        }
        set lower [lower $nodes $rload]
        set upper [upper $points]
        # The sensitivity point is the output of the sensitivity row, 1 V.
        set sens $sensitivity
        set sink [expr {[interpolate [lmap row $nodes {list [lindex $row 0] [lindex $row 2]}] $top] / 100.0
                        * [tandem::power::watts $top]}]
        dict set bounds $corner [list $lower $upper $sens $sink]
        lappend bound_rows [list $corner $lower $upper $sens $sink]
    }

    # stacks
    set candidates {}
    foreach levels [dict get $grid levels] {
        foreach units [dict get $grid units] {
            lappend candidates [list $levels $units]
        }
    }
    set results [tandem::ngspice::run_all [stack_runs $design $build $candidates] $jobs]
    set stack {}
    foreach candidate $candidates {
        foreach corner $corners {
            lassign [dict get $bounds $corner] lower upper sens sink
            # The sweep falls from 8 V, where the stack conducts and its operating
            # point is found at once, and stops at 0.2 V, short of the floating
            # inner nodes near 0 V. ngspice's default gmin of 1e-12 S stays,
            # because it adds picoamperes where the check allows nanoamperes.
            set pairs [lsort -real -index 0 \
                           [dict get $results stack/$corner/[join $candidate x] tables sweep.dat rows]]
            set held [hold $pairs $sink]
            lappend stack [concat $candidate [list $corner [onset $pairs $rload] $sens \
                [interpolate $pairs $sens] $held [expr {$sink / $held}]]]
        }
    }
    set notes {"Written from the chosen chain of the record, with each corner's study"
               "optimum. Voltages in V, currents in A, power in W."}
    tandem::table::write [file join $folder limiter_bounds.tsv] "limiter bounds of $name" \
        $command $notes $bound_fields $bound_rows 1
    tandem::table::write [file join $folder limiter_stack.tsv] "limiter stacks of $name" \
        $command $notes $stack_fields $stack 3 {levels units}
    set limits [dict map {corner values} $bounds {lrange $values 0 1}]
    set limiter [choose [evaluate $stack $limits $rload] $limits]
    puts stderr "limiter: [tandem::shown $folder]/limiter_bounds.tsv, limiter_stack.tsv"

    # the chain with the chosen limiter, its nodes on a 1 dB grid whatever
    # the study's step, because the divider step reads them at any whole dBm
    set stepped $design
    dict set stepped grids study_step_db 1
    set work {}
    foreach corner $corners {
        lappend work [list limited/$corner/$top [list tandem::limiter::stress_job $design $corner \
            $sizes $limiter $build $top [dict get $compensation $corner]]]
        lappend work [list sweep/$corner [list tandem::study::column $stepped \
            [tandem::chain::deck $design $corner $sizes $limiter] \
            [file join $build runs limiter sweep $corner] {*}[dict get $compensation $corner]]]
        lappend work [list startup/$corner [list tandem::limiter::startup_job $design $corner \
            $sizes $limiter $build]]
    }
    set results [tandem::spice::pool $work $jobs]
    set node_rows {}
    set startup_rows {}
    foreach corner $corners {
        lappend stress [dict get $results limited/$corner/$top]
        foreach point [dict get $results sweep/$corner] {
            lassign $point level vout pce amplitude iterations timepoints means
            lappend node_rows [concat [list $corner] $limiter [list $level] $means \
                                   [list $pce $amplitude $iterations $timepoints]]
        }
        lappend startup_rows [dict get $results startup/$corner]
    }
    tandem::table::write [file join $folder limiter_stress.tsv] "device stress of $name" $command \
        {"Largest peak voltage over the last period, in V, of any 1.8 V transistor and"
         "any cap_mim_m3_1, without the limiter (none) and with the chosen one."} \
        $stress_fields $stress 2 {pin_dbm iterations timepoints fet_device fet_pair mim_device mim_pair}
    tandem::table::write [file join $folder limiter_nodes.tsv] "chain and limiter over power" \
        $command {"The chosen chain and limiter with each corner's study optimum. The DC"
                  "average of every chain node over the last period, in V, and PCE in the"
                  "delivered form."} \
        $node_fields $node_rows 1 {levels units pin_dbm iterations timepoints}
    tandem::table::write [file join $folder limiter_startup.tsv] "startup of $name" $command \
        {"Cold start at -10 dBm with every compensated gate on its cathode, 10 pF hold,"
         "to 90 % of the same bench's steady output."} \
        $startup_fields $startup_rows 1 {timepoints}
    puts stderr "limiter: [tandem::shown $folder]/limiter_stress.tsv, limiter_nodes.tsv, limiter_startup.tsv"

    puts "limiter = [lindex $limiter 0] levels of [lindex $limiter 1] lim_stage_p units"
    foreach row $stress {
        lassign $row label corner level vout fet fet_device fet_pair mim mim_device mim_pair
        if {$label ne "none" && $level == $top} {
            puts "$corner.stress.fet_1v8_v = [tandem::sig4 $fet] ($fet_device, $fet_pair)"
            puts "$corner.stress.mim_v = [tandem::sig4 $mim] ($mim_device, $mim_pair)"
        }
    }
    foreach corner $corners {
        lassign [dict get $bounds $corner] lower upper sens sink
        foreach row $stack {
            if {[lrange $row 0 2] eq [concat $limiter [list $corner]]} {
                lassign $row levels units other onset sens_v current held sunk
                puts [format "%s.onset_v = %.4g (bounds %.4g to %.4g), sens_current_a = %.4g, sink_current_a = %.4g at %.4g V" \
                          $corner $onset $lower $upper $current $sunk $held]
            }
        }
    }
}
