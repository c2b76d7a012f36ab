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

# ---------------------------------------------------------------- scaled system
# {B N} of the Jacobian MATRIX in units of each state's cap and each
# residual's weight: B = W J C and its normal matrix N = B'B.
proc tandem::newton::normal {matrix weights caps} {
    set size [llength $matrix]
    set scaled {}
    foreach row $matrix weight $weights {
        lappend scaled [lmap entry $row cap $caps {expr {$weight * $entry * $cap}}]
    }
    set normal {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach line $scaled {
                set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
            }
            lappend row $sum
        }
        lappend normal $row
    }
    return [list $scaled $normal]
}

# ---------------------------------------------------------------- limited step
# The step within CAPS that leaves the least weighted residual of the
# linear model MATRIX s + VALUE, by Levenberg and Marquardt: in units of
# each state's cap and of each residual's weight, (B'B + m I) y = -B'g with
# the least m that keeps every |y| within 1. A Newton step scaled down
# whole to its caps keeps its direction, and where the Jacobian is near
# singular that direction is the near null one. At ss_cold and -6 dBm
# through the committed match the Newton step moved the odd nodes, their
# taps and rf by 20 to 300 V together against the inductor's current, a
# start that the chain's first conduction erases within a quarter period,
# and scaled to 0.1 V it moved every other state by under 3 mV, so the
# residual of 25 mV a period never fell in 30 iterations. With the limited
# step the same point converged in 13.
namespace eval tandem::newton {
    variable limit_steps 60
}

proc tandem::newton::limited {matrix value weights caps} {
    variable limit_steps
    set size [llength $value]
    if {[llength $matrix] != $size || [llength $weights] != $size || [llength $caps] != $size} {
        tandem::fail "newton: a limited step of [llength $matrix] rows, [llength $weights] weights\
                      and [llength $caps] caps for $size states"
    }
    foreach cap $caps {
        if {![string is double -strict $cap] || $cap <= 0.0} {
            tandem::fail "newton: the cap '$cap' is not a step above zero"
        }
    }

    # B = W J C and g = W r
    lassign [normal $matrix $weights $caps] scaled normal
    set target [lmap r $value weight $weights {expr {-$weight * $r}}]
    set gradient {}
    for {set i 0} {$i < $size} {incr i} {
        set sum 0.0
        foreach line $scaled t $target {
            set sum [expr {$sum + [lindex $line $i] * $t}]
        }
        lappend gradient $sum
    }
    set trace 0.0
    for {set i 0} {$i < $size} {incr i} {
        set trace [expr {$trace + [lindex $normal $i $i]}]
    }
    if {$trace <= 0.0} {
        tandem::fail "newton: the Jacobian is zero, so no limited step"
    }

    # bisection on log m between a ridge too small to matter and one that
    # leaves a step along the gradient
    set low [expr {log(1e-14 * $trace)}]
    set high [expr {log(1e6 * $trace)}]
    set best ""
    for {set count 0} {$count < $limit_steps} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        set ridge [expr {exp($middle)}]
        set damped $normal
        for {set i 0} {$i < $size} {incr i} {
            lset damped $i $i [expr {[lindex $normal $i $i] + $ridge}]
        }
        set units [solve_linear $damped $gradient]
        set largest [tcl::mathfunc::max {*}[lmap y $units {expr {abs($y)}}]]
        if {$largest <= 1.0} {
            set high $middle
            set best $units
        } else {
            set low $middle
        }
        if {$high - $low < 0.01} {
            break
        }
    }
    if {$best eq ""} {
        tandem::fail "newton: no limited step within the caps"
    }
    return [lmap y $best cap $caps {expr {$y * $cap}}]
}

# ---------------------------------------------------------------- near null direction
# The eigenvalues and unit eigenvectors {values vectors} of a symmetric
# MATRIX by cyclic Jacobi rotations, each vector a list.
namespace eval tandem::newton {
    variable null_ratio 1e-3
    variable sweeps     50
}

proc tandem::newton::symmetric {matrix} {
    variable sweeps
    set size [llength $matrix]
    set a $matrix
    set v {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend v $row
    }
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set off 0.0
        set total 0.0
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set entry [expr {[lindex $a $i $j] ** 2}]
                set total [expr {$total + $entry}]
                if {$i != $j} {
                    set off [expr {$off + $entry}]
                }
            }
        }
        if {$off <= 1e-30 * $total} {
            break
        }
        for {set p 0} {$p < $size - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set theta [expr {([lindex $a $q $q] - [lindex $a $p $p]) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp [lindex $a $k $p]
                    set akq [lindex $a $k $q]
                    lset a $k $p [expr {$c * $akp - $s * $akq}]
                    lset a $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk [lindex $a $p $k]
                    set aqk [lindex $a $q $k]
                    lset a $p $k [expr {$c * $apk - $s * $aqk}]
                    lset a $q $k [expr {$s * $apk + $c * $aqk}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set vkp [lindex $v $k $p]
                    set vkq [lindex $v $k $q]
                    lset v $k $p [expr {$c * $vkp - $s * $vkq}]
                    lset v $k $q [expr {$s * $vkp + $c * $vkq}]
                }
            }
        }
    }
    set values {}
    set vectors {}
    for {set i 0} {$i < $size} {incr i} {
        lappend values [lindex $a $i $i]
        lappend vectors [lmap row $v {lindex $row $i}]
    }
    return [list $values $vectors]
}

# The direction along which the Jacobian is near singular, in units of
# each state's cap: the smallest right singular vector of W J C, when its
# singular value is below NULL_RATIO of the largest, or empty. The vector's
# sign puts its largest entry above zero.
proc tandem::newton::null {matrix weights caps} {
    variable null_ratio
    lassign [normal $matrix $weights $caps] scaled normal
    lassign [symmetric $normal] values vectors
    set order [lsort -real -indices $values]
    set low [expr {max([lindex $values [lindex $order 0]], 0.0)}]
    set high [lindex $values [lindex $order end]]
    if {$high <= 0.0 || sqrt($low / $high) >= $null_ratio} {
        return ""
    }
    set direction [lindex $vectors [lindex $order 0]]
    set largest 0.0
    foreach y $direction {
        if {abs($y) > abs($largest)} {
            set largest $y
        }
    }
    if {$largest < 0.0} {
        set direction [lmap y $direction {expr {-$y}}]
    }
    return $direction
}

# The mismatch along DIRECTION (in units of CAPS) between STATE and END,
# the state its own trial ends in.
proc tandem::newton::along {direction caps state end} {
    set sum 0.0
    foreach y $direction cap $caps x $state e $end {
        set sum [expr {$sum + $y * ($e - $x) / $cap}]
    }
    return $sum
}

# The part of STEP along DIRECTION, in units of CAPS.
proc tandem::newton::part {step direction caps} {
    set part 0.0
    foreach s $step y $direction cap $caps {
        set part [expr {$part + $y * $s / $cap}]
    }
    return $part
}

# The Newton step STEP with its part along DIRECTION (in units of CAPS)
# replaced by MOVE, also in those units.
proc tandem::newton::split {step direction caps move} {
    set part [part $step $direction $caps]
    return [lmap s $step y $direction cap $caps {expr {$s + ($move - $part) * $y * $cap}}]
}

# The move along DIRECTION that puts a state on its own trial's end
# there, by one Newton step of the mismatch of tandem::newton::along, its
# slope taken from a trial moved by the largest of DELTAS along it. The
# move is used only where the trial forgets at least half of a start
# along the direction (a slope below -0.5), because along a slow mode the
# mismatch holds the transient of the whole trial and the move runs far
# (tt at -18 dBm through the match, 0.4 V on every chain node). Returns
# {move forgets}.
proc tandem::newton::settle {residual advance direction caps deltas state mismatch} {
    set largest 0.0
    foreach y $direction cap $caps {
        set largest [expr {max($largest, abs($y * $cap))}]
    }
    set reach [expr {[tcl::mathfunc::max {*}$deltas] / $largest}]
    set moved [lmap x $state y $direction cap $caps {expr {$x + $reach * $y * $cap}}]
    {*}$residual $moved
    set slope [expr {([along $direction $caps $moved [{*}$advance $moved]] - $mismatch) / $reach}]
    if {$slope > -0.5} {
        return [list 0.0 0]
    }
    return [list [expr {-$mismatch / $slope}] 1]
}

# Whether STEP runs along DIRECTION: its part along it moves some state
# further than the rest of the step moves any.
proc tandem::newton::along_step {step direction caps} {
    set part [part $step $direction $caps]
    set along 0.0
    set rest 0.0
    foreach s $step y $direction cap $caps {
        set along [expr {max($along, abs($part * $y * $cap))}]
        set rest [expr {max($rest, abs($s - $part * $y * $cap))}]
    }
    return [expr {$along > $rest}]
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

# The weighted residual norm, with a near null DIRECTION the mismatch of
# STATE along it added in the same volts, because the residual barely sees
# a move along it.
proc tandem::newton::merit {value weights direction caps state advance} {
    set norm [norm $value $weights]
    if {$direction eq ""} {
        return $norm
    }
    set length 0.0
    foreach y $direction cap $caps {
        set length [expr {$length + ($y * $cap) ** 2}]
    }
    set mismatch [along $direction $caps $state [{*}$advance $state]]
    return [expr {hypot($norm, $mismatch * sqrt($length))}]
}

# OPTIONS: iterations (the count), deltas (finite-difference steps), caps
# (largest step of each state), jacobian (one to start from, or empty),
# advance (a command that gives the state a trial of STATE ends in, for
# a state already evaluated, or empty), and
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
    set advance [expr {[dict exists $options advance] ? [dict get $options advance] : ""}]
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
        set direction ""
        if {$advance ne "" && $worst > 1.0} {
            set direction [null $matrix $weights $caps]
        }
        if {$direction ne "" && [along_step $step $direction $caps]} {
            set mismatch [along $direction $caps $state [{*}$advance $state]]
            lassign [settle $residual $advance $direction $caps $deltas $state $mismatch] move forgets
            incr evaluations
            if {$forgets} {
                set step [split $step $direction $caps $move]
                set now [ratios $state $step $tolerances]
                set worst [tcl::mathfunc::max {*}$now]
            } else {
                set direction ""
            }
        } else {
            set direction ""
        }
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
                if {$direction ne ""} {
                    set step [split $step $direction $caps $move]
                }
                set now [ratios $state $step $tolerances]
            }
        }

        # A step beyond its caps is replaced by the limited step within
        # them, then halved until the weighted residual falls. A step that
        # never makes it fall renews a reused Jacobian whole, and with a
        # fresh one the smallest step is taken.
        set scale 1.0
        foreach s $step cap $caps {
            if {abs($s) > $cap} {
                set scale [expr {min($scale, $cap / abs($s))}]
            }
        }
        if {$scale < 1.0 && $direction eq ""} {
            set limited [limited $matrix $value $weights $caps]
            set largest 0.0
            foreach s $step {
                set largest [expr {max($largest, abs($s))}]
            }
            set moved [tcl::mathfunc::max {*}[lmap s $limited {expr {abs($s)}}]]
            if {$moved > 0.0} {
                set scale [expr {$moved / $largest}]
                set step [lmap s $limited {expr {$s / $scale}}]
            }
        }
        # A trial that fails, as an operating point far from the solution
        # can, counts as one whose residual did not fall.
        set before [merit $value $weights $direction $caps $state $advance]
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
            } elseif {[merit $trial_value $weights $direction $caps $trial $advance] < $before} {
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
