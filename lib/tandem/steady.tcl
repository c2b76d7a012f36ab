# ============================================================================
# steady.tcl   periodic steady state by shooting on the charge balance
# ============================================================================
# A trial holds every state node at its .ic value for the initial operating
# point, runs a few RF periods on a fixed step of a thirtieth of a period,
# and reads each node's change over the last period. A linear capacitor's
# average current over a period is C times that change, so the change is the
# charge balance in volts, free of the large displacement current that an
# averaged current would have to cancel. A drive state, when the bench has
# one, sets the source amplitude so that the chain takes a given power.

namespace eval tandem::steady {
    variable periods    3
    variable steps      30
    variable iterations 30
    variable accuracy   {reltol=1e-4 vntol=1e-9 abstol=1e-15 trtol=1000}
}

# Options for the bench deck. The truncation tolerance is raised so that
# every step is the largest allowed one, which keeps the trial a smooth
# function of its start and its last period on a uniform grid.
proc tandem::steady::options {} {
    variable accuracy
    return [join $accuracy]
}

# ---------------------------------------------------------------- trial
proc tandem::steady::vectors {bench} {
    set vectors {}
    foreach spec [dict get $bench states] {
        if {[dict get $spec kind] ne "drive"} {
            lappend vectors [expr {[dict exists $spec vector] ? [dict get $spec vector] \
                                       : "v([dict get $spec node])"}]
        }
    }
    lappend vectors v([dict get $bench input]) i([dict get $bench source]) \
        v([dict get $bench output])
    if {[dict exists $bench probes]} {
        foreach net [dict get $bench probes] {
            lappend vectors v($net)
        }
    }
    return $vectors
}

# Steps a period: the bench's own count, or the trial's.
proc tandem::steady::step_count {bench} {
    variable steps
    if {[dict exists $bench steps]} {
        return [dict get $bench steps]
    }
    return $steps
}

# The parameters last sent to each process, so that a trial sends only
# those that changed, and the process's count of timepoints when the last
# trial ended.
namespace eval tandem::steady {
    variable sent
    variable counted
}

# A bench's STARTS: "ic" (the default) sets each start by `alterparam` of
# an .ic parameter and re-reads the circuit by `reset` before every trial;
# "sources" sets it by `alter` of the DC source vic_PARAM (and the bench's
# SINE, {name fields}, for the drive's parameters amp and phase) and reads
# nothing again (tandem::rectifier::drive_lines).
proc tandem::steady::starts {bench} {
    return [expr {[dict exists $bench starts] ? [dict get $bench starts] : "ic"}]
}

proc tandem::steady::commands {bench state periods {id ""}} {
    variable sent
    if {$id ne "" && ![info exists sent($id)]} {
        set sent($id) [dict create]
    }
    set steps [step_count $bench]
    set period [dict get $bench period]
    set step [format %.12e [expr {$period / $steps}]]
    set stop [format %.12e [expr {$periods * $period}]]
    # Only the last two periods are kept, which matters for a long run.
    set keep [format %.12e [expr {max(0, $periods - 2) * $period}]]
    set values [dict create]
    foreach spec [dict get $bench states] value $state {
        dict set values [dict get $spec param] [format %.12g $value]
    }
    if {[dict exists $bench fixed]} {
        dict for {param value} [dict get $bench fixed] {
            dict set values $param [format %.12g $value]
        }
    }
    set changed [dict create]
    dict for {param text} $values {
        if {$id eq "" || ![dict exists $sent($id) $param] || [dict get $sent($id) $param] ne $text} {
            dict set changed $param $text
        }
    }
    if {$id ne ""} {
        set sent($id) [dict merge $sent($id) $values]
    }
    set lines {}
    if {[starts $bench] eq "sources"} {
        lassign [dict get $bench sine] name fields
        set sine 0
        dict for {param text} $changed {
            if {$param in $fields} {
                set sine 1
            } else {
                lappend lines "alter vic_$param dc = $text"
            }
        }
        if {$sine} {
            set numbers [lmap field $fields {
                if {[dict exists $values $field]} {
                    dict get $values $field
                } else {
                    set field
                }
            }]
            lappend lines "alter @$name\[sin\] = \[ [join $numbers] \]"
        }
    } else {
        dict for {param text} $changed {
            lappend lines "alterparam $param=$text"
        }
        lappend lines reset
    }
    lappend lines "tran $step $stop $keep $step" "rusage tranpoints" \
        "wrdata trial.dat [join [vectors $bench]]" \
        "destroy all"
    return [join $lines \n]
}

# The timepoints of the run that printed OUTPUT in process ID. Without
# `reset` ngspice counts on from the last run, so the run's own count is
# the difference.
proc tandem::steady::counted {id bench output} {
    variable counted
    if {![regexp {Transient timepoints = (\d+)} $output -> total]} {
        tandem::fail "trial: no timepoint count in the output"
    }
    if {[starts $bench] ne "sources"} {
        set counted($id) 0
        return $total
    }
    set before [expr {[info exists counted($id)] ? $counted($id) : 0}]
    if {$total < $before} {
        tandem::fail "trial: ngspice's count of timepoints fell from $before to $total"
    }
    set counted($id) $total
    return [expr {$total - $before}]
}

# The last period of a trial: the last 31 samples a uniform step apart, the
# run's own shortened final step left out.
proc tandem::steady::last_period {rows period {steps ""}} {
    if {$steps eq ""} {
        set steps $tandem::steady::steps
    }
    set step [expr {$period / $steps}]
    set count [llength $rows]
    foreach last [list [expr {$count - 1}] [expr {$count - 2}]] {
        set first [expr {$last - $steps}]
        if {$first < 0} {
            break
        }
        set uniform 1
        for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
            set gap [expr {[lindex $rows $k 0] - [lindex $rows $k-1 0]}]
            if {abs($gap - $step) > 1e-6 * $step} {
                set uniform 0
                break
            }
        }
        if {$uniform} {
            return [lrange $rows $first $last]
        }
    }
    tandem::fail "the last period of the trial is not on a uniform time grid"
}

# Residuals and figures from the samples of the last period. Over a whole
# period of uniform samples the trapezoid rule is exact for a periodic wave.
proc tandem::steady::figures {bench samples} {
    set scales [scales $bench]
    set nodes [llength $scales]
    set first [lindex $samples 0]
    set last [lindex $samples end]
    set changes {}
    for {set k 1} {$k <= $nodes} {incr k} {
        set scale [lindex $scales $k-1]
        lappend changes [expr {$scale * ([lindex $last $k] - [lindex $first $k])}]
    }
    set rload [dict get $bench rload]
    set input 0.0
    set load 0.0
    set output 0.0
    set means [lrepeat $nodes 0.0]
    set weight [expr {1.0 / ([llength $samples] - 1)}]
    foreach sample [lrange $samples 1 end] {
        lassign [lrange $sample [expr {$nodes + 1}] end] vin iin vout
        set input [expr {$input - $weight * $vin * $iin}]
        set load [expr {$load + $weight * $vout * $vout / $rload}]
        set output [expr {$output + $weight * $vout}]
        for {set k 0} {$k < $nodes} {incr k} {
            lset means $k [expr {[lindex $means $k] + $weight * [lindex $scales $k] * [lindex $sample $k+1]}]
        }
    }
    set probes {}
    set inputs {}
    foreach sample $samples {
        lappend probes [lrange $sample [expr {$nodes + 4}] end]
        lappend inputs [concat [lindex $sample 0] [lrange $sample [expr {$nodes + 1}] [expr {$nodes + 2}]]]
    }
    return [dict create changes $changes means $means pin $input pload $load \
                vout $output probes $probes inputs $inputs]
}

# Each node state's value at STOP, the run's stop time, from ROWS: the
# final row, which must lie within a thousandth of a step of STOP. The last
# uniform sample cannot serve, because ngspice ends a run with a shortened
# step, so that sample lies most of a step before the period boundary
# (0.85 of a step, 10 degrees of the RF, in trials of 3 periods).
proc tandem::steady::boundary {bench rows stop} {
    set step [expr {[dict get $bench period] / [step_count $bench]}]
    set final [lindex $rows end]
    set time [lindex $final 0]
    if {abs($time - $stop) > 1e-3 * $step} {
        tandem::fail [format "steady: the run ends at %.6g s, not at its stop time %.6g s" $time $stop]
    }
    set ends {}
    set k 0
    foreach scale [scales $bench] {
        incr k
        lappend ends [expr {$scale * [lindex $final $k]}]
    }
    return $ends
}

# The scale of each node state, the drive left out, in the order of the
# trial's columns.
proc tandem::steady::scales {bench} {
    set scales {}
    foreach spec [dict get $bench states] {
        if {[dict get $spec kind] ne "drive"} {
            lappend scales [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1.0}]
        }
    }
    return $scales
}

# STATE with each node state of a kind not in KEPT replaced by its value
# in ENDS, one for every state but the drive.
proc tandem::steady::ends_into {bench state ends kept} {
    if {[llength $ends] != [llength [scales $bench]]} {
        tandem::fail "steady: [llength $ends] end values for [llength [scales $bench]] node states"
    }
    set result {}
    foreach spec [dict get $bench states] value $state {
        set kind [dict get $spec kind]
        if {$kind eq "drive"} {
            lappend result $value
            continue
        }
        set ends [lassign $ends end]
        lappend result [expr {$kind in $kept ? $value : $end}]
    }
    return $result
}

# ---------------------------------------------------------------- count
# A bench may hold every run of its Tcl process, in every ngspice process
# and every point, to one count of timepoints, so that a sweep whose points
# fail and start again cold ends within its count instead of running on.
# Empty is no count. No run starts once the count is spent, so a count is
# passed by at most one run.
namespace eval tandem::steady {
    variable budget ""
    variable used   0
}

proc tandem::steady::hold {limit} {
    variable budget
    variable used
    if {![string is integer -strict $limit] || $limit <= 0} {
        tandem::fail "steady: the timepoint count '$limit' is not a whole number above zero"
    }
    set budget $limit
    set used 0
}

proc tandem::steady::spent {} {
    variable budget
    variable used
    return [expr {$budget ne "" && $used >= $budget}]
}

# Runs PERIODS from STATE, a trial's count unless given, and returns the
# figures of the last period and the run's timepoint count.
proc tandem::steady::measure {id bench state {count ""}} {
    variable periods
    variable used
    if {[spent]} {
        # tandem::steady::point adds the folder
        tandem::fail "steady: the bench's count of $tandem::steady::budget timepoints is spent, $used run"
    }
    if {$count eq "" && [dict exists $bench periods]} {
        set count [dict get $bench periods]
    } elseif {$count eq ""} {
        set count $periods
    }
    if {[catch {tandem::spice::exchange $id [commands $bench $state $count $id]} output options]} {
        # a start without its source in the deck, named by its node
        if {[regexp {no such device or model name vic_(\S+)} $output -> param]} {
            foreach spec [concat [dict get $bench states]] {
                if {[string equal -nocase [dict get $spec param] $param]} {
                    tandem::fail "steady: the state of [dict get $spec node] has no start source\
                                  vic_[dict get $spec param] in the deck ([tandem::spice::folder $id])"
                }
            }
            tandem::fail "steady: the start [string tolower $param] has no source\
                          vic_$param in the deck ([tandem::spice::folder $id])"
        }
        return -options $options $output
    }
    set timepoints [counted $id $bench $output]
    set path [file join [tandem::spice::path $id] trial.dat]
    if {[catch {tandem::ngspice::table $path} table]} {
        tandem::fail "trial: $table"
    }
    set rows [dict get $table rows]
    set values [figures $bench [last_period $rows [dict get $bench period] [step_count $bench]]]
    dict set values ends [boundary $bench $rows [expr {$count * [dict get $bench period]}]]
    dict set values timepoints $timepoints
    incr used $timepoints
    return $values
}

proc tandem::steady::trial {id bench state} {
    variable cache
    variable timepoints
    set values [measure $id $bench $state]

    set residual {}
    set index 0
    set modelled {}
    if {[dict exists $bench model]} {
        set modelled [{*}[dict get $bench model] $values $state]
    }
    foreach spec [dict get $bench states] {
        if {[dict get $spec kind] eq "tap"} {
            set modelled [lassign $modelled current]
            lappend residual $current
            incr index
        } elseif {[dict get $spec kind] eq "drive"} {
            # The chain's power grows steeply with the amplitude, so the
            # residual is its logarithm, floored where a far start gives
            # back power instead of taking it.
            set target [dict get $bench target]
            set power [expr {max([dict get $values pin], 1e-6 * $target)}]
            lappend residual [expr {log($power / $target)}]
        } else {
            lappend residual [lindex [dict get $values changes] $index]
            incr index
        }
    }
    dict set cache($id) $state $values
    incr timepoints($id) [dict get $values timepoints]
    return $residual
}

# ---------------------------------------------------------------- point
namespace eval tandem::steady {
    variable fallbacks 3
    variable relax     300
    variable cap_floor 0.5
    variable cap_share 0.25
}

# A state's step is capped at CAP_FLOOR or CAP_SHARE of its value, the
# larger, unless its spec names a cap of its own.
proc tandem::steady::cap {spec value} {
    variable cap_floor
    variable cap_share
    if {[dict exists $spec cap]} {
        return [dict get $spec cap]
    }
    return [expr {max($cap_floor, $cap_share * abs($value))}]
}

# Solves one point from START, a state list, and returns the state, the
# figures of the last trial, and the point's iterations and timepoints.
# Where Newton stalls far from the solution, as it can when every device is
# nearly off, the chain is run for RELAX periods from Newton's last state
# and Newton starts again from where the run ends, up to FALLBACKS times.
proc tandem::steady::point {id bench start {jacobian ""}} {
    variable iterations
    variable timepoints
    variable cache
    variable fallbacks
    variable relax
    set timepoints($id) 0
    set cache($id) [dict create]
    # a bench may hold a point to fewer iterations or fallbacks, for this
    # point only
    set limit [expr {[dict exists $bench iterations] ? [dict get $bench iterations] : $iterations}]
    set allowed [expr {[dict exists $bench fallbacks] ? [dict get $bench fallbacks] : $fallbacks}]

    # A point has converged when the step of the output is within 0.2 % of
    # the output or 1 mV, whichever is larger, and every other voltage step
    # within 1 mV. The floor of 1 mV on the output holds where the output is
    # a few millivolts: at ss_cold and -33 dBm through the match (output
    # 0.1 to 0.3 mV) the output's steps wandered between 16 and 290 uV for
    # twelve iterations, where 0.2 % asked for under 1 uV.
    set state $start
    set runs 0
    set total 0
    while {1} {
        set tolerances {}
        set deltas {}
        set caps {}
        foreach spec [dict get $bench states] value $state {
            switch -- [dict get $spec kind] {
                node {
                    lappend tolerances {abs 1e-3}
                    lappend deltas 1e-4
                    lappend caps [cap $spec $value]
                }
                tap {
                    lappend tolerances {abs 1e-3}
                    lappend deltas 1e-4
                    lappend caps [cap $spec $value]
                }
                output {
                    lappend tolerances {rel 0.002 1e-3}
                    lappend deltas 1e-4
                    lappend caps [cap $spec $value]
                }
                drive {
                    lappend tolerances {rel 0.001}
                    lappend deltas [expr {1e-4 * $value}]
                    lappend caps [expr {0.3 * $value}]
                }
            }
        }
        set options [dict create iterations $limit deltas $deltas caps $caps \
                         advance [list tandem::steady::ended $id $bench]]
        if {[dict exists $bench renewal]} {
            dict set options renewal [dict get $bench renewal]
        }
        if {$jacobian ne ""} {
            dict set options jacobian $jacobian
        }
        set code [catch {tandem::newton::solve [list tandem::steady::trial $id $bench] \
                             $state $tolerances $options} result options]
        if {!$code} {
            incr total [dict get $result iterations]
            break
        }
        if {[dict get $options -errorcode] ne "TANDEM"} {
            return -options $options $result
        }
        if {![string match newton:* $result] || $runs >= $allowed} {
            tandem::fail "$result ([tandem::spice::folder $id])"
        }
        incr runs
        incr total $limit
        set state [relaxed $id $bench $tandem::newton::last]
        set jacobian ""
    }

    set values [dict get $cache($id) [dict get $result state]]
    unset cache($id)
    return [dict create state [dict get $result state] \
                iterations $total fallbacks $runs \
                timepoints $timepoints($id) \
                jacobian [dict get $result jacobian] \
                vout [dict get $values vout] pin [dict get $values pin] \
                pload [dict get $values pload] means [dict get $values means] \
                probes [dict get $values probes] inputs [dict get $values inputs]]
}

# The state that the trial of STATE, already run, ends in at its stop time,
# the drive held.
proc tandem::steady::ended {id bench state} {
    variable cache
    return [ends_into $bench $state [dict get [dict get $cache($id) $state] ends] {}]
}

# The state at the end of RELAX periods run from STATE, the drive and the
# taps held.
proc tandem::steady::relaxed {id bench state} {
    variable relax
    variable timepoints
    set values [measure $id $bench $state $relax]
    incr timepoints($id) [dict get $values timepoints]
    return [ends_into $bench $state [dict get $values ends] {tap}]
}
