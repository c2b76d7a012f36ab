# ============================================================================
# newton.tcl   damped Newton steps with a reused Jacobian
# ============================================================================
# RESIDUAL is a command prefix that takes a state list and returns a
# residual list of the same length. Each state has a tolerance, either
# {abs A}, or {rel R} of the solution's magnitude, or {rel R F}, the larger
# of R of the magnitude and F, and the point has converged when every Newton
# step is inside its tolerance, because the step is the estimate of the
# remaining error.

namespace eval tandem::newton {}

# ---------------------------------------------------------------- linear algebra
# Gaussian elimination with partial pivoting.
proc tandem::newton::solve_linear {matrix vector} {
    set size [llength $vector]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [concat [lindex $matrix $i] [list [lindex $vector $i]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            tandem::fail "newton: the Jacobian is singular in state [expr {$column + 1}]"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set top [lindex $rows $column]
        set lead [lindex $top $column]
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set row [lindex $rows $i]
            set factor [expr {[lindex $row $column] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $column} {$j <= $size} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset rows $i $row
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $row $i]}]
    }
    return $solution
}

# ---------------------------------------------------------------- helpers
proc tandem::newton::add {a b {scale 1.0}} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x + $scale * $y}]
    }
    return $result
}

proc tandem::newton::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc tandem::newton::negate {a} {
    set result {}
    foreach x $a {
        lappend result [expr {-$x}]
    }
    return $result
}

# Forward differences, one residual call a state.
proc tandem::newton::jacobian {residual state base deltas} {
    set size [llength $state]
    set zero [lrepeat $size [lrepeat $size 0.0]]
    set all {}
    for {set index 0} {$index < $size} {incr index} {
        lappend all $index
    }
    return [columns $residual $state $base $deltas $zero $all]
}

# MATRIX with its columns INDICES taken again by forward differences, one
# residual call a column.
proc tandem::newton::columns {residual state base deltas matrix indices} {
    foreach index $indices {
        set delta [lindex $deltas $index]
        set moved $state
        lset moved $index [expr {[lindex $state $index] + $delta}]
        set shifted [{*}$residual $moved]
        set row 0
        foreach high $shifted low $base {
            lset matrix $row $index [expr {($high - $low) / $delta}]
            incr row
        }
    }
    return $matrix
}

# Each step in units of its own tolerance.
proc tandem::newton::ratios {state step tolerances} {
    set result {}
    foreach x $state s $step tolerance $tolerances {
        lassign $tolerance kind value floor
        set allowed [expr {$kind eq "rel" ? $value * abs($x + $s) : $value}]
        if {$floor ne ""} {
            set allowed [expr {max($allowed, $floor)}]
        }
        if {$allowed <= 0.0} {
            set allowed 1e-300
        }
        lappend result [expr {abs($s) / $allowed}]
    }
    return $result
}

# The states whose steps stopped shrinking, each step in units of its
# tolerance: outside their tolerance and above what half the last move
# leaves of the last step. The last move took SCALE of its step, capped or
# halved, so a right Jacobian leaves about 1 - SCALE of it; with a whole
# step that is half the last step, and with a step capped to a tenth it is
# 95 % of it, where a step that crosses a wide distance in capped moves
# shrinks only by the part it moved.
proc tandem::newton::stalled {now before {scale 1.0}} {
    set share [expr {1.0 - 0.5 * $scale}]
    set indices {}
    set index 0
    foreach r $now p $before {
        if {$r > 1.0 && $r > $share * $p} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Broyden's rank-one update for the step S that changed the residual by CHANGE.
proc tandem::newton::broyden {matrix step change} {
    set norm [dot $step $step]
    if {$norm == 0.0} {
        return $matrix
    }
    set updated {}
    foreach row $matrix delta $change {
        set miss [expr {($delta - [dot $row $step]) / $norm}]
        set new {}
        foreach value $row s $step {
            lappend new [expr {$value + $miss * $s}]
        }
        lappend updated $new
    }
    return $updated
}

# ---------------------------------------------------------------- solver
# A weighted residual norm, each residual scaled by its own diagonal
# Jacobian entry, so that a node with a long time constant counts in volts
# like the others. The Newton step descends on any such norm.
proc tandem::newton::weights {matrix} {
    set weights {}
    for {set i 0} {$i < [llength $matrix]} {incr i} {
        set diagonal [expr {abs([lindex $matrix $i $i])}]
        lappend weights [expr {$diagonal > 0.0 ? 1.0 / $diagonal : 1.0}]
    }
    return $weights
}

proc tandem::newton::norm {value weights} {
    set sum 0.0
    foreach r $value w $weights {
        set sum [expr {$sum + ($w * $r) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# OPTIONS: iterations (the count), deltas (finite-difference steps), caps
# (largest step of each state), jacobian (one to start from, or empty), and
# renewal: "columns" (the default) or "whole", the rule before section 4.1
# of the plan asked for columns, which takes the whole Jacobian again when
# the largest step stops shrinking; the benchmark of
# benches/steady/trials.tcl keeps it to compare the two.
# A given Jacobian is updated by rank-one steps while the steps shrink, and
# a column is taken again by finite differences only for a state whose step
# stops shrinking (section 4.1 of the plan). The result counts the residual
# calls (evaluations) and the columns taken, and lists the columns taken
# again of a given Jacobian (renewed).
proc tandem::newton::solve {residual state tolerances options} {
    variable last $state
    set iterations [dict get $options iterations]
    set deltas [dict get $options deltas]
    set caps [dict get $options caps]
    set matrix [expr {[dict exists $options jacobian] ? [dict get $options jacobian] : ""}]
    set renewal [expr {[dict exists $options renewal] ? [dict get $options renewal] : "columns"}]
    if {$renewal ni {columns whole}} {
        tandem::fail "newton: renewal '$renewal' is neither columns nor whole"
    }
    set size [llength $state]

    set evaluations 0
    set value [{*}$residual $state]
    incr evaluations
    set fresh 0
    set taken 0
    set renewed {}
    if {$matrix eq ""} {
        set matrix [jacobian $residual $state $value $deltas]
        incr evaluations $size
        incr taken $size
        set fresh 1
    } elseif {[llength $matrix] != $size} {
        tandem::fail "newton: a Jacobian of [llength $matrix] rows for $size states"
    }
    set weights [weights $matrix]

    set previous [lrepeat $size Inf]
    set moved_scale 1.0
    set iteration 0
    while {1} {
        set step [solve_linear $matrix [negate $value]]
        set now [ratios $state $step $tolerances]
        set worst [tcl::mathfunc::max {*}$now]
        if {$worst <= 1.0} {
            return [dict create state $state residual $value iterations $iteration \
                        evaluations $evaluations jacobian $matrix columns $taken \
                        renewed [lsort -integer -unique $renewed]]
        }
        if {$iteration >= $iterations} {
            break
        }
        incr iteration

        # the columns of a reused Jacobian whose states' steps stopped
        # shrinking are taken again
        if {!$fresh} {
            set stale [stalled $now $previous $moved_scale]
            if {$renewal eq "whole"} {
                set stale [expr {[tcl::mathfunc::max {*}$now] > 0.5 * [tcl::mathfunc::max {*}$previous]
                                 ? [lsearch -all [lrepeat $size x] x] : {}}]
            }
            if {[llength $stale]} {
                set matrix [columns $residual $state $value $deltas $matrix $stale]
                incr evaluations [llength $stale]
                incr taken [llength $stale]
                lappend renewed {*}$stale
                set fresh [expr {[llength $stale] == $size}]
                set step [solve_linear $matrix [negate $value]]
                set now [ratios $state $step $tolerances]
            }
        }

        # Steps are capped state by state, then halved until the weighted
        # residual falls. A step that never makes it fall renews a reused
        # Jacobian whole, and with a fresh one the smallest step is taken.
        set scale 1.0
        foreach s $step cap $caps {
            if {abs($s) > $cap} {
                set scale [expr {min($scale, $cap / abs($s))}]
            }
        }
        # A trial that fails, as an operating point far from the solution
        # can, counts as one whose residual did not fall.
        set before [norm $value $weights]
        set accepted 0
        for {set tried 0} {$tried < 4} {incr tried} {
            set used $scale
            set trial [add $state $step $scale]
            incr evaluations
            if {[catch {{*}$residual $trial} trial_value options]} {
                if {[dict get $options -errorcode] ne "TANDEM"} {
                    return -options $options $trial_value
                }
                set failure $trial_value
                set trial_value ""
            } elseif {[norm $trial_value $weights] < $before} {
                set accepted 1
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {!$accepted && !$fresh} {
            set matrix [jacobian $residual $state $value $deltas]
            incr evaluations $size
            incr taken $size
            for {set index 0} {$index < $size} {incr index} {
                lappend renewed $index
            }
            set fresh 1
            set previous [lrepeat $size Inf]
            continue
        }
        if {$trial_value eq ""} {
            tandem::fail $failure
        }

        # the step as taken, which after four failed halvings is the last
        # one tried and not the halved scale
        set moved [add $trial $state -1.0]
        set matrix [broyden $matrix $moved [add $trial_value $value -1.0]]
        set fresh 0
        set previous $now
        set moved_scale $used
        set state $trial
        set last $state
        set value $trial_value
    }
    variable last $state
    tandem::fail "newton: no convergence in $iterations iterations, the last step\
                  [format %.3g $worst] times its tolerance"
}
