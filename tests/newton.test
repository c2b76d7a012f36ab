# ============================================================================
# newton.test   the Newton core on residual functions written in Tcl
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

proc solve {residual start tolerances {iterations 20}} {
    set size [llength $start]
    set options [dict create iterations $iterations deltas [lrepeat $size 1e-3] \
                     caps [lrepeat $size 10.0]]
    if {[catch {tandem::newton::solve $residual $start $tolerances $options} result]} {
        return $result
    }
    return $result
}

# ---------------------------------------------------------------- solutions
# 2a + b = 1, a - 3b + c = 2, b + 4c = 3 has a = 0.6, b = -0.2, c = 0.8.
proc linear {state} {
    lassign $state a b c
    list [expr {2*$a + $b - 1}] [expr {$a - 3*$b + $c - 2}] [expr {$b + 4*$c - 3}]
}

test newton-1 {a linear system reaches its known solution} -body {
    set result [solve linear {0 0 0} {{abs 1e-9} {abs 1e-9} {abs 1e-9}}]
    set error 0.0
    foreach x [dict get $result state] expected {0.6 -0.2 0.8} {
        set error [expr {max($error, abs($x - $expected))}]
    }
    list [expr {$error < 1e-9}] [expr {[dict get $result iterations] <= 2}]
} -result {1 1}

# Each state drifts per period by its error over a time constant, one of
# them a thousand times slower, with a weak coupling between them.
proc slow_and_fast {state} {
    lassign $state fast slow
    list [expr {-1e-3 * ($fast - 1.0) - 1e-4 * ($slow - 2.0)**2}] \
         [expr {-1e-6 * ($slow - 2.0) + 1e-7 * sin($fast)}]
}

test newton-2 {two time constants a thousand apart} -body {
    set result [solve slow_and_fast {0 0} {{abs 1e-6} {rel 0.002}}]
    lassign [dict get $result state] fast slow
    set expected_slow [expr {2.0 + 0.1 * sin($fast)}]
    set expected_fast [expr {1.0 - 0.1 * ($slow - 2.0)**2}]
    list [expr {abs($slow - $expected_slow) < 0.002 * 2.0}] [expr {abs($fast - $expected_fast) < 1e-6}]
} -result {1 1}

# ---------------------------------------------------------------- limits
# With r = x - 1 the first Newton step is exactly the start's error, so a
# start just inside the tolerance converges at once and one just outside
# takes a step.
proc offset {state} {
    list [expr {[lindex $state 0] - 1.0}]
}
proc output {state} {
    list [expr {[lindex $state 0] - 5.0}]
}

test newton-3 {an absolute step just inside 1 mV converges, from above and below} -body {
    list [dict get [solve offset {1.000999} {{abs 1e-3}}] iterations] \
        [dict get [solve offset {0.999001} {{abs 1e-3}}] iterations]
} -result {0 0}

test newton-4 {an absolute step just past 1 mV takes a step, from above and below} -body {
    list [dict get [solve offset {1.001001} {{abs 1e-3}}] iterations] \
        [dict get [solve offset {0.998999} {{abs 1e-3}}] iterations]
} -result {1 1}

test newton-5 {a relative step just inside 0.2 % converges, from above and below} -body {
    list [dict get [solve output {5.00999} {{rel 0.002}}] iterations] \
        [dict get [solve output {4.99001} {{rel 0.002}}] iterations]
} -result {0 0}

test newton-6 {a relative step just past 0.2 % takes a step, from above and below} -body {
    list [dict get [solve output {5.01001} {{rel 0.002}}] iterations] \
        [dict get [solve output {4.98999} {{rel 0.002}}] iterations]
} -result {1 1}

# 0.2 % of 0.1 V is 0.2 mV, so the floor of 1 mV decides there, and at 5 V
# the relative part does.
proc small_output {state} {
    list [expr {[lindex $state 0] - 0.1}]
}

test newton-12 {a relative step with a floor: just inside 1 mV of a small value converges, from above and below} -body {
    list [dict get [solve small_output {0.100999} {{rel 0.002 1e-3}}] iterations] \
        [dict get [solve small_output {0.099001} {{rel 0.002 1e-3}}] iterations]
} -result {0 0}

test newton-13 {a relative step with a floor: just past 1 mV of a small value takes a step, from above and below} -body {
    list [dict get [solve small_output {0.101001} {{rel 0.002 1e-3}}] iterations] \
        [dict get [solve small_output {0.098999} {{rel 0.002 1e-3}}] iterations]
} -result {1 1}

test newton-14 {a relative step with a floor: at 5 V the 0.2 % decides, just past and just inside} -body {
    list [dict get [solve output {5.01001} {{rel 0.002 1e-3}}] iterations] \
        [dict get [solve output {5.00999} {{rel 0.002 1e-3}}] iterations]
} -result {1 0}

# ---------------------------------------------------------------- failures
proc rootless {state} {
    list [expr {[lindex $state 0]**2 + 1.0}]
}

test newton-7 {a residual that never converges fails after its count} -body {
    solve rootless {0.5} {{abs 1e-3}} 8
} -match glob -result {newton: no convergence in 8 iterations, the last step * times its tolerance}

proc flat {state} {
    list [expr {[lindex $state 0] - 1.0}] 0.0
}

test newton-8 {a state the residual does not see fails as singular} -body {
    solve flat {0 0} {{abs 1e-3} {abs 1e-3}}
} -result {newton: the Jacobian is singular in state 2}

test newton-9 {a residual that fails stops the solver with its own line} -body {
    proc broken {state} { tandem::fail "trial failed" }
    solve broken {0} {{abs 1e-3}}
} -result {trial failed}


# ---------------------------------------------------------------- failed trials
# x^2 = 4 from x = 1 with a cap of 10: the first full step lands on 2.5, and
# a residual that fails above 2.2 makes the line search halve to 1.75, from
# where Newton reaches 2. A residual that fails for every x above 1.01 fails
# the solve with the line of the last trial, a step it never took.
proc guarded {limit state} {
    set x [lindex $state 0]
    if {$x > $limit} {
        tandem::fail "trial: operating point failed at [format %.4g $x]"
    }
    list [expr {$x * $x - 4.0}]
}

test newton-10 {a failed trial counts as a step that did not help} -body {
    set result [solve {guarded 2.2} {1.0} {{abs 1e-9}}]
    format %.9f [lindex [dict get $result state] 0]
} -result 2.000000000

test newton-11 {when every tried step fails, the solve fails with the trial's line} -body {
    solve {guarded 1.01} {1.0} {{abs 1e-9}}
} -result {trial: operating point failed at 1.187}

# ---------------------------------------------------------------- a reused Jacobian
# Three weakly coupled states, each with a slight curvature. A warm point is
# given the Jacobian of its start with the column of c three times too
# large, so the steps of c fall short by about three and stop shrinking:
# the solver takes that column again and no other. (With the column three
# times too small c overshoots instead, and in a probe the solver took the
# column of b again; the rule follows the steps, not the column at fault.)
proc weak {state} {
    lassign $state a b c
    list [expr {($a - 1) + 0.01*$b + 0.05*($a - 1)**2}] \
        [expr {2*($b + 0.5) + 0.01*$c + 0.05*($b + 0.5)**2}] \
        [expr {3*($c - 0.3) + 0.01*$a + 0.2*($c - 0.3)**2}]
}

proc warm {scale iterations} {
    set start {0.8 -0.3 0.6}
    set deltas {1e-6 1e-6 1e-6}
    set matrix [tandem::newton::jacobian weak $start [weak $start] $deltas]
    for {set row 0} {$row < 3} {incr row} {
        lset matrix $row 2 [expr {[lindex $matrix $row 2] * $scale}]
    }
    set options [dict create iterations $iterations deltas $deltas caps {10 10 10} jacobian $matrix]
    if {[catch {tandem::newton::solve weak $start {{abs 1e-6} {abs 1e-6} {abs 1e-6}} $options} result]} {
        return $result
    }
    return $result
}

test newton-15 {a warm point given a Jacobian wrong in one column converges, taking that column fresh} -body {
    set result [warm 3.0 20]
    lassign [dict get $result state] a b c
    list [dict get $result renewed] [dict get $result columns] \
        [expr {abs([lindex [weak [dict get $result state]] 2]) < 1e-5}]
} -result {2 1 1}

test newton-16 {the same warm point whose count runs out fails} -body {
    warm 3.0 1
} -match glob -result {newton: no convergence in 1 iterations, the last step * times its tolerance}

test newton-17 {a warm point given its own Jacobian takes no column} -body {
    set result [warm 1.0 20]
    list [dict get $result renewed] [dict get $result columns]
} -result {{} 0}

test newton-18 {a Jacobian of the wrong size fails} -body {
    set options [dict create iterations 5 deltas {1e-6 1e-6 1e-6} caps {10 10 10} jacobian {{1 0} {0 1}}]
    catch {tandem::newton::solve weak {0 0 0} {{abs 1e-6} {abs 1e-6} {abs 1e-6}} $options} message
    set message
} -result {newton: a Jacobian of 2 rows for 3 states}

test newton-19 {only states outside their tolerance whose steps did not halve are stalled, in either order} -body {
    list [tandem::newton::stalled {3.0 0.9 0.9} {5.0 2.0 5.0}] \
        [tandem::newton::stalled {0.9 3.0 0.9} {2.0 5.0 5.0}] \
        [tandem::newton::stalled {2.51 2.49 1.01 0.99} {5.0 5.0 1.5 1.5}]
} -result {0 1 {0 2}}

test newton-20 {the whole rule takes every column again where the largest step stops shrinking} -body {
    set start {0.8 -0.3 0.6}
    set deltas {1e-6 1e-6 1e-6}
    set matrix [tandem::newton::jacobian weak $start [weak $start] $deltas]
    for {set row 0} {$row < 3} {incr row} {
        lset matrix $row 2 [expr {[lindex $matrix $row 2] * 3.0}]
    }
    set options [dict create iterations 20 deltas $deltas caps {10 10 10} jacobian $matrix renewal whole]
    set result [tandem::newton::solve weak $start {{abs 1e-6} {abs 1e-6} {abs 1e-6}} $options]
    list [dict get $result renewed] [dict get $result columns] \
        [catch {tandem::newton::solve weak $start {{abs 1e-6}} [dict replace $options renewal some]} message] $message
} -result {{0 1 2} 3 1 {newton: renewal 'some' is neither columns nor whole}}

test newton-21 {after a capped move a step that shrank by about the part moved is not stalled, one that did not is} -body {
    # a tenth moved leaves 95 % expected: 9.4 of 10 is not stalled, 9.6 is
    list [tandem::newton::stalled {9.4 9.6} {10.0 10.0} 0.1] \
        [tandem::newton::stalled {9.4 9.6} {10.0 10.0} 1.0] \
        [tandem::newton::stalled {4.9 5.1} {10.0 10.0} 1.0]
} -result {1 {0 1} 1}

# ---------------------------------------------------------------- limited step
# The largest share of its cap that any state of STEP takes.
proc share {step caps} {
    tcl::mathfunc::max {*}[lmap s $step cap $caps {expr {abs($s) / $cap}}]
}

test newton-22 {a Newton step just past its cap is limited to it, and one just inside is the Newton step} -body {
    # the Newton step of the diagonal system is {1.01 0.5}, then {0.99 0.5}
    set past [tandem::newton::limited {{1 0} {0 1}} {-1.01 -0.5} {1 1} {1.0 1.0}]
    set inside [tandem::newton::limited {{1 0} {0 1}} {-0.99 -0.5} {1 1} {1.0 1.0}]
    list [format %.2f [share $past {1.0 1.0}]] [expr {[lindex $past 1] > 0.49}] \
        [expr {abs([lindex $inside 0] - 0.99) < 1e-3 && abs([lindex $inside 1] - 0.5) < 1e-3}]
} -result {1.00 1 1}

test newton-23 {the state that binds is the one furthest past its cap, in either order} -body {
    set first [tandem::newton::limited {{1 0} {0 1}} {-3.0 -2.0} {1 1} {1.0 1.0}]
    set second [tandem::newton::limited {{1 0} {0 1}} {-2.0 -3.0} {1 1} {1.0 1.0}]
    list [format %.2f [lindex $first 0]] [expr {[lindex $first 1] < [lindex $first 0]}] \
        [format %.2f [lindex $second 1]] [expr {[lindex $second 0] < [lindex $second 1]}]
} -result {1.00 1 1.00 1}

# Near a singular Jacobian the Newton step {5.205 -5} runs along the near
# null direction {1 -1}; scaled down whole to its caps it moves the sum
# a + b, which the residual sees, by 0.02 of the 0.205 it asks for, where
# the limited step takes nearly all of it.
test newton-24 {near a singular Jacobian the limited step takes the part the residual sees} -body {
    set matrix {{1.0 1.001} {1.0 0.999}}
    set value {-0.2 -0.21}
    set newton [tandem::newton::solve_linear $matrix [tandem::newton::negate $value]]
    set scaled [expr {0.5 / [tcl::mathfunc::max {*}[lmap s $newton {expr {abs($s)}}]]}]
    set limited [tandem::newton::limited $matrix $value {1 1} {0.5 0.5}]
    list [format %.4f [expr {$scaled * ([lindex $newton 0] + [lindex $newton 1])}]] \
        [format %.4f [expr {[lindex $limited 0] + [lindex $limited 1]}]] \
        [expr {[share $limited {0.5 0.5}] <= 1.0}]
} -result {0.0197 0.2050 1}

test newton-25 {a limited step with a missing cap, a garbled cap or a zero Jacobian fails with one line} -body {
    list [catch {tandem::newton::limited {{1 0} {0 1}} {1 1} {1 1} {1.0}} one] $one \
        [catch {tandem::newton::limited {{1 0} {0 1}} {1 1} {1 1} {1.0 x}} two] $two \
        [catch {tandem::newton::limited {{0 0} {0 0}} {1 1} {1 1} {1.0 1.0}} three] $three
} -result {1 {newton: a limited step of 2 rows, 2 weights and 1 caps for 2 states} 1 {newton: the cap 'x' is not a step above zero} 1 {newton: the Jacobian is zero, so no limited step}}

# ---------------------------------------------------------------- near null direction
# A period takes a to half of b plus a thousandth of its start, so a trial
# of three periods forgets a start in a, and b settles at 2 by a thousandth
# of its error a period. The residual, a's and b's change over the third
# period, sees a start in a only by a millionth, under a ripple of 1e-9,
# so the Newton step along a wanders by a thousandth. The end of the trial
# settles a instead.
proc forgetful {state} {
    lassign $state a b
    for {set period 0} {$period < 3} {incr period} {
        set before [list $a $b]
        set a [expr {0.5 * $b + 1e-3 * $a}]
        set b [expr {$b + 1e-3 * (2.0 - $b)}]
    }
    set ripple [expr {1e-9 * sin(1e7 * ([lindex $state 0] + [lindex $state 1]))}]
    return [list [list [expr {$a - [lindex $before 0] + $ripple}] [expr {$b - [lindex $before 1]}]] [list $a $b]]
}

proc forgetful_residual {state} {
    lindex [forgetful $state] 0
}

proc forgetful_end {state} {
    lindex [forgetful $state] 1
}

test newton-26 {a step along a direction that the trial forgets is set by the trial's end, and then converges} -body {
    set options [dict create iterations 20 deltas {1e-4 1e-4} caps {0.5 0.5}]
    set plain [catch {tandem::newton::solve forgetful_residual {0.0 1.9} {{abs 1e-5} {abs 1e-5}} $options} message]
    dict set options advance forgetful_end
    set result [tandem::newton::solve forgetful_residual {0.0 1.9} {{abs 1e-5} {abs 1e-5}} $options]
    lassign [dict get $result state] a b
    list $plain [string match "newton: no convergence in 20 iterations*" $message] \
        [expr {abs($a - 1.0 / 0.999) < 1e-4}] [expr {abs($b - 2.0) < 1e-5}] \
        [expr {[dict get $result iterations] <= 6}]
} -result {1 1 1 1 1}

test newton-27 {the near null direction of a Jacobian is found in units of the caps, and none of a well-posed one} -body {
    set direction [tandem::newton::null {{1.0 1.0} {1.0 1.00001}} {1 1} {1.0 2.0}]
    list [format %.3f [lindex $direction 0]] [format %.3f [lindex $direction 1]] \
        [tandem::newton::null {{2.0 1.0} {1.0 3.0}} {1 1} {1.0 1.0}]
} -result {0.894 -0.447 {}}

cleanupTests
