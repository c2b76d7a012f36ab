# ============================================================================
# step.tcl   power step from -5 to -18 dBm with the dividers in place
# ============================================================================
# The steady state before the step takes the chain nodes and the drive as
# shooting states in ngspice, and every tap and inner divider node as a
# state of its own block. Those nodes settle over 10 us to 50 ms, so their
# change over a period lies below the trial's numerical error. Their
# residual is therefore the period-averaged current of the divider
# segments, from the element model over the waveforms of the last period of
# the trial, and their Newton block uses the model's conductances.

namespace eval tandem::step {
    variable from      -5
    variable to        -18
    variable after     5e-6
    variable outer     20
    variable settled   1e-3
    variable inner_steps 200
    variable inner_cap   0.05
    variable inner_done  1e-6
    variable hold      10e-12
    variable model     sky130_fd_pr__pfet_01v8_lvt
}

# ---------------------------------------------------------------- nets
# Every divider segment among DEVICES (as tandem::stress::devices gives
# them), as {top bottom gate} nets. A segment is a pfet_01v8_lvt of a
# divider instance, xdut.xma0_1.xm1 and on.
proc tandem::step::segments {devices} {
    variable model
    set segments {}
    foreach device $devices {
        lassign $device name kind type nets
        if {$type ne $model || ![regexp "^$tandem::proof::instance\\.xm\[a-f\]\\d" $name]} {
            continue
        }
        lassign $nets drain gate source
        lappend segments [list $source $drain $gate]
    }
    if {[llength $segments] == 0} {
        tandem::fail "step: the netlist has no divider segment"
    }
    return $segments
}

# The nets of SEGMENTS that are not among KNOWN, in order of appearance.
proc tandem::step::inner {segments known} {
    set nets {}
    foreach segment $segments {
        foreach net $segment {
            if {$net ni $known && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# A parameter name for a net: v and the net inside the rectifier.
proc tandem::step::param {net} {
    return v[regsub -all {[^a-zA-Z0-9_]} [tandem::proof::local $net] _]
}

# ---------------------------------------------------------------- inner block
# The period-averaged current of a segment from the samples of its three
# nets, each a list of the same length.
proc tandem::step::average {device temp top bottom gate} {
    set sum 0.0
    foreach t $top b $bottom g $gate {
        set sum [expr {$sum + [tandem::equation1::all_region $device $temp [expr {$t - $g}] [expr {$t - $b}]]}]
    }
    return [expr {$sum / [llength $top]}]
}

# The inner nets' DC levels that balance the period-averaged current of
# every segment, with the waveforms of WAVES (a dict by net of samples over
# a period) and START (a dict by inner net). An inner net keeps the ripple
# of its waveform about its mean and moves by its level. Each group of
# inner nets joined by segments is solved by Newton on its own.
proc tandem::step::balance {device temp segments waves start} {
    variable inner_steps
    variable inner_cap
    variable inner_done
    set nets [dict keys $start]
    set ripple [dict create]
    foreach net $nets {
        if {![dict exists $waves $net]} {
            tandem::fail "step: no waveform of $net"
        }
        set samples [dict get $waves $net]
        set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
        dict set ripple $net [lmap v $samples {expr {$v - $mean}}]
    }
    foreach segment $segments {
        foreach net $segment {
            if {$net ni $nets && ![dict exists $waves $net]} {
                tandem::fail "step: no waveform of $net"
            }
        }
    }

    set result $start
    foreach group [groups $segments $nets] {
        lassign $group unknowns members
        set levels [lmap net $unknowns {dict get $result $net}]
        for {set iteration 0} {1} {incr iteration} {
            if {$iteration >= $inner_steps} {
                tandem::fail "step: the inner divider nodes did not balance in $inner_steps steps"
            }
            lassign [residual $device $temp $members $unknowns $levels $waves $ripple] value matrix
            set step [tandem::newton::solve_linear $matrix [tandem::newton::negate $value]]
            set largest 0.0
            foreach s $step {
                set largest [expr {max($largest, abs($s))}]
            }
            set scale [expr {$largest > $inner_cap ? $inner_cap / $largest : 1.0}]
            set levels [tandem::newton::add $levels $step $scale]
            if {$largest < $inner_done} {
                break
            }
        }
        foreach net $unknowns level $levels {
            dict set result $net $level
        }
    }
    return $result
}

# The groups of inner nets that segments join, each {nets segments}.
proc tandem::step::groups {segments nets} {
    set owner [dict create]
    set next 0
    foreach net $nets {
        dict set owner $net $next
        incr next
    }
    # union by relabelling, fine for a few hundred nets
    foreach segment $segments {
        set labels {}
        foreach net $segment {
            if {[dict exists $owner $net]} {
                lappend labels [dict get $owner $net]
            }
        }
        if {[llength $labels] < 2} {
            continue
        }
        set keep [tcl::mathfunc::min {*}$labels]
        dict for {net label} $owner {
            if {$label in $labels} {
                dict set owner $net $keep
            }
        }
    }
    set groups [dict create]
    foreach net $nets {
        dict lappend groups [dict get $owner $net] $net
    }
    set result {}
    dict for {label members} $groups {
        set touching [lmap segment $segments {
            expr {[llength [lmap net $segment {expr {$net in $members ? 1 : [continue]}}]] ? $segment : [continue]}
        }]
        lappend result [list $members $touching]
    }
    return $result
}

# The net current into each of UNKNOWNS at LEVELS, and its Jacobian by
# differences of each segment's current in its own nets.
proc tandem::step::residual {device temp segments unknowns levels waves ripple} {
    set index [dict create]
    set k 0
    foreach net $unknowns level $levels {
        dict set index $net $k
        dict set wave $net [lmap r [dict get $ripple $net] {expr {$level + $r}}]
        incr k
    }
    set size [llength $unknowns]
    set value [lrepeat $size 0.0]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set delta 1e-5
    foreach segment $segments {
        set samples [lmap net $segment {
            expr {[dict exists $index $net] ? [dict get $wave $net] : [dict get $waves $net]}
        }]
        set current [average $device $temp {*}$samples]
        lassign $segment top bottom
        # current leaves the top net and enters the bottom one
        foreach net [list $top $bottom] sign {-1 1} {
            if {[dict exists $index $net]} {
                set row [dict get $index $net]
                lset value $row [expr {[lindex $value $row] + $sign * $current}]
            }
        }
        foreach net $segment position {0 1 2} {
            if {![dict exists $index $net]} {
                continue
            }
            set shifted $samples
            lset shifted $position [lmap v [lindex $samples $position] {expr {$v + $delta}}]
            set slope [expr {([average $device $temp {*}$shifted] - $current) / $delta}]
            set column [dict get $index $net]
            foreach end [list $top $bottom] sign {-1 1} {
                if {[dict exists $index $end]} {
                    set row [dict get $index $end]
                    lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $slope}]
                }
            }
        }
    }
    return [list $value $matrix]
}

# ---------------------------------------------------------------- margin
# The least, over the main PMOS devices, of the cathode's average over the
# last period above the gate's, in mV, with the device that has it. MAINS
# is a dict by device of {gate cathode} nets and WAVES a dict by net.
proc tandem::step::margin {mains waves} {
    set worst ""
    dict for {main nets} $mains {
        lassign $nets gate cathode
        foreach net [list $gate $cathode] {
            if {![dict exists $waves $net]} {
                tandem::fail "step: no waveform of $net"
            }
        }
        set sum 0.0
        foreach g [dict get $waves $gate] c [dict get $waves $cathode] {
            set sum [expr {$sum + $c - $g}]
        }
        set value [expr {1000.0 * $sum / [llength [dict get $waves $gate]]}]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $main]
        }
    }
    if {$worst eq ""} {
        tandem::fail "step: no device to judge"
    }
    return $worst
}

# ---------------------------------------------------------------- bench
# The deck: signoff's header and netlist, the drive, the load and the hold
# capacitor, a parameter and an .ic for every state and inner net.
proc tandem::step::deck {design header netlist params nodes tolerance} {
    variable hold
    lassign $tolerance gmin abstol
    set options [tandem::steady::options]
    regsub {abstol=\S+} $options "abstol=[expr {min($abstol, 1e-15)}]" options
    set lines [list "* power step bench" ".include $header" ".include $netlist" \
        ".option noinit $options gmin=$gmin itl1=$tandem::proof::iterations" \
        "$tandem::proof::instance rf out 0 rectifier" \
        "Vrf rf 0 sin(0 {amp} [dict get $design band_hz])" \
        "Rload out 0 [dict get $design rload_ohm]" "Chold out 0 $hold"]
    set declared {}
    foreach param $params {
        lappend declared "$param=0"
    }
    while {[llength $declared]} {
        lappend lines ".param [join [lrange $declared 0 7]]"
        set declared [lrange $declared 8 end]
    }
    set conditions {}
    foreach net $nodes param [lrange $params 1 end] {
        lappend conditions "v($net)={$param}"
    }
    while {[llength $conditions]} {
        lappend lines ".ic [join [lrange $conditions 0 5]]"
        set conditions [lrange $conditions 6 end]
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Runs the bench at CORNER in FOLDER and returns its figures: the margin in
# mV and its device, the timepoints, the outer iterations and each main
# device's margin.
proc tandem::step::run {design record corner header netlist folder fitted} {
    variable from
    variable to
    variable after
    variable outer
    variable settled
    set device [tandem::divider::segment_device $fitted $corner]
    set temp [dict get $design corners $corner temp]
    set instance $tandem::proof::instance

    # nets of the main devices, the chain and the dividers
    set devices [tandem::stress::devices "[tandem::read_file $netlist]\n$instance rf out 0 rectifier\n"]
    set mains [tandem::proof::find $devices]
    set chain {}
    foreach node {n1 n2 n3 n4 n5 n6 n7 out} {
        lappend chain [tandem::proof::net $node]
    }
    set taps [lmap main {M1 M2 M3 M4 M5 M6} {dict get $mains $main gate}]
    set segments [segments $devices]
    set inner [inner $segments [concat $chain 0]]
    foreach tap $taps {
        if {$tap ni $inner} {
            tandem::fail "step: the gate $tap is on no divider"
        }
    }

    # the start: the record's nodes and drive at the first power, the taps
    # and inner nets from the model at its drain voltages
    foreach level [list $from $to] {
        if {![dict exists $record limited $corner $level]} {
            tandem::fail "step: the record has no limited line at $corner $level dBm"
        }
    }
    set values [dict get $record limited $corner $from]
    set voltages [dict create]
    foreach node {n1 n2 n3 n4 n5 n6 n7 out} value [lrange $values 0 7] {
        dict set voltages $node $value
    }
    set amplitude [lindex $values 8]
    set after_amplitude [lindex [dict get $record limited $corner $to] 8]
    set profile [tandem::proof::profile $record $device $temp $voltages]
    set state [concat [lrange $values 0 7] [list $amplitude]]
    set levels [dict create]
    foreach net $inner {
        set local [tandem::proof::local $net]
        if {![dict exists $profile $local]} {
            tandem::fail "step: the model has no level for $net"
        }
        dict set levels $net [dict get $profile $local]
    }

    # the bench of the chain and drive, its probes every net the inner
    # block reads
    set states {}
    foreach net $chain {
        set kind [expr {$net eq "out" ? "output" : "node"}]
        lappend states [dict create param [param $net] node $net kind $kind]
    }
    lappend states [dict create param amp node rf kind drive]
    set probes [concat $chain $inner]
    set params [concat amp [lmap net [concat $chain $inner] {param $net}]]
    set deck [deck $design $header $netlist $params [concat $chain $inner] \
                  [dict get $record divider $corner gmin_abstol]]
    set bench [dict create period [expr {1.0 / [dict get $design band_hz]}] states $states \
                   input rf source vrf output out rload [dict get $design rload_ohm] \
                   target [tandem::power::watts $from] probes $probes]

    set id [tandem::spice::start $folder $deck]
    try {
        set jacobian ""
        set timepoints 0
        set done 0
        for {set iteration 1} {$iteration <= $outer} {incr iteration} {
            dict set bench fixed [dict create {*}[concat {*}[lmap net $inner {
                list [param $net] [dict get $levels $net]}]]]
            set point [tandem::steady::point $id $bench $state $jacobian]
            incr timepoints [dict get $point timepoints]
            set state [dict get $point state]
            set jacobian [dict get $point jacobian]
            set waves [waves $probes [dict get $point probes]]
            dict set waves 0 [lrepeat [llength [dict get $waves out]] 0.0]
            set balanced [balance $device $temp $segments $waves $levels]
            set change 0.0
            dict for {net level} $balanced {
                set change [expr {max($change, abs($level - [dict get $levels $net]))}]
            }
            set levels $balanced
            if {$change < $settled} {
                set done 1
                break
            }
        }
        if {!$done} {
            tandem::fail "step: the inner divider nodes still moved [format %.3g $change] V after $outer rounds"
        }

        # the step: every state and inner net from the steady state, the
        # drive at the lower power
        dict set bench fixed [dict create {*}[concat {*}[lmap net $inner {
            list [param $net] [dict get $levels $net]}]]]
        set stepped [lreplace $state end end $after_amplitude]
        set periods [expr {round($after / [dict get $bench period])}]
        set result [tandem::steady::measure $id $bench $stepped $periods]
        incr timepoints [dict get $result timepoints]
    } finally {
        tandem::spice::stop $id
    }
    set judged [dict create]
    foreach main {M2 M3 M4 M5 M6} node {n2 n3 n4 n5 n6} {
        dict set judged $main [list [dict get $mains $main gate] [tandem::proof::net $node]]
    }
    set waves [waves $probes [dict get $result probes]]
    set margins [dict create]
    dict for {main nets} $judged {
        dict set margins $main [lindex [margin [dict create $main $nets] $waves] 0]
    }
    lassign [margin $judged $waves] least worst
    return [dict create margin $least device $worst margins $margins timepoints $timepoints \
                rounds $iteration periods $periods]
}

# The probes' samples of the last period by net, the first sample left out
# so that each instant of the period counts once.
proc tandem::step::waves {probes samples} {
    set waves [dict create]
    foreach net $probes {
        dict set waves $net {}
    }
    foreach sample [lrange $samples 1 end] {
        foreach net $probes value $sample {
            dict lappend waves $net $value
        }
    }
    return $waves
}
