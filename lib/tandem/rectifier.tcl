# ============================================================================
# rectifier.tcl   steady state of the rectifier with its dividers
# ============================================================================
# The chain nodes n1 to n7 and out, every gate tap of M1 to M6 and, with an
# ideal drive, its amplitude are the shooting states. The taps are fed by
# picoamperes to nanoamperes, so their change over a trial lies below its
# numerical error, and their residual is instead the period-averaged net
# current of the divider segments into the tap, from the element model over
# the waveforms of the trial's last period. The other divider nodes are
# balanced by the same model inside every residual, each keeping its own
# ripple about its level. The Jacobian takes a finite-difference column of
# ngspice trials for every tap as for every chain node, because chain and
# dividers form a loop that converges only at the loop's rate without them.

namespace eval tandem::rectifier {
    variable hold        10e-12
    variable model       sky130_fd_pr__pfet_01v8_lvt
    variable step_cap    0.1
    variable chain_nodes {n1 n2 n3 n4 n5 n6 n7 out}
    variable inner_steps 100
    variable inner_cap   0.05
    variable inner_done  1e-9
    variable levels
}

# ---------------------------------------------------------------- nets
# Every divider segment among DEVICES (as tandem::stress::devices gives
# them), as its {top bottom gate} nets and its channel length in um. A
# segment is a pfet_01v8_lvt whose drain and source are not two neighbours
# of the chain's nodes, as every chain unit's are. The nets decide, not the
# names, because an extracted netlist is flat and numbers its devices.
proc tandem::rectifier::segments {devices} {
    variable chain_nodes
    set pairs {}
    set nodes [lmap node $chain_nodes {tandem::proof::net $node}]
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        lappend pairs [lsort [list $a $b]]
    }
    set segments {}
    foreach device $devices {
        lassign $device name kind type nets params
        lassign $nets drain gate source
        if {$type ne $tandem::rectifier::model || [lsort [list $drain $source]] in $pairs} {
            continue
        }
        if {![dict exists $params l] || ![tandem::number [dict get $params l]]} {
            tandem::fail "rectifier: the divider segment $name has no channel length as a number"
        }
        lappend segments [list $source $drain $gate [length [dict get $params l]]]
    }
    if {[llength $segments] == 0} {
        tandem::fail "rectifier: the netlist has no divider segment"
    }
    return $segments
}

# A channel length as the key of the segments' model constants.
proc tandem::rectifier::length {value} {
    format %.6g $value
}

# The nets of SEGMENTS that are not among KNOWN, in order of appearance.
proc tandem::rectifier::inner {segments known} {
    set nets {}
    foreach segment $segments {
        foreach net [lrange $segment 0 2] {
            if {$net ni $known && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The groups of OTHERS that segments join without passing a known net,
# each {nets segments}, the segments being those that touch the group.
proc tandem::rectifier::groups {segments others} {
    set owner [dict create]
    set next 0
    foreach net $others {
        dict set owner $net $next
        incr next
    }
    foreach segment $segments {
        set labels [lsort -unique [lmap net [lrange $segment 0 2] {
            expr {[dict exists $owner $net] ? [dict get $owner $net] : [continue]}}]]
        if {[llength $labels] < 2} {
            continue
        }
        set keep [lindex $labels 0]
        dict for {net label} $owner {
            if {$label in $labels} {
                dict set owner $net $keep
            }
        }
    }
    set members [dict create]
    foreach net $others {
        dict lappend members [dict get $owner $net] $net
    }
    set result {}
    dict for {label nets} $members {
        set touching {}
        foreach segment $segments {
            foreach net [lrange $segment 0 2] {
                if {$net in $nets} {
                    lappend touching $segment
                    break
                }
            }
        }
        lappend result [list $nets $touching]
    }
    return $result
}

# The nets of the rectifier in NETLIST: its main devices, chain nodes,
# divider segments, the taps (each main gate that lies on a divider), the
# other divider nodes and their groups.
proc tandem::rectifier::nets {netlist} {
    variable chain_nodes
    set instance $tandem::proof::instance
    set devices [tandem::stress::devices "[tandem::read_file $netlist]\n$instance rf out 0 rectifier\n"]
    set mains [tandem::proof::find $devices]
    set chain [lmap node $chain_nodes {tandem::proof::net $node}]
    set segments [segments $devices]
    set inner [inner $segments [concat $chain 0]]
    set taps {}
    dict for {main found} $mains {
        set gate [dict get $found gate]
        if {$gate in $inner} {
            if {$gate ni $taps} {
                lappend taps $gate
            }
        } elseif {$gate ni $chain} {
            tandem::fail "rectifier: the gate $gate of $main is on no divider and no chain node"
        }
    }
    set others [lmap net $inner {expr {$net in $taps ? [continue] : $net}}]
    set stack [stack $devices [concat $chain $inner 0 rf]]
    return [dict create mains $mains chain $chain segments $segments taps $taps others $others \
                groups [groups $segments $others] stack $stack]
}

# The nets among DEVICES that no divider, chain node or ground holds (KNOWN
# holds those), each with its fraction of the output: the inner nodes of
# the limiter's stack, l1 and l2 today. A stack is a string of identical
# diode-connected levels from out to ground, each a gate-on-drain device
# with its body on its source, so its nodes divide the output equally, and
# node k of a string of n levels sits at (n - k) / n of it. These nets are
# the only ones that a trial's operating point leaves free, and at ss_cold
# near -24 dBm, where the stack carries femtoamperes, that operating point
# failed in every form tried until they were held too: a trial of the
# sweep through the -18 dBm match failed with ngspice's direct iterations,
# gmin and source stepping, and with l1 and l2 held at two and one thirds
# of out it converged in 379 iterations (a run by hand of the trial's deck).
# Returns a dict of net and fraction. A free net on no such string fails.
proc tandem::rectifier::stack {devices known} {
    set free {}
    foreach device $devices {
        foreach net [lindex $device 3] {
            if {$net ni $known && $net ni $free} {
                lappend free $net
            }
        }
    }
    if {[llength $free] == 0} {
        return [dict create]
    }
    # the nets below each net through a diode-connected level that touches
    # a free net
    set below [dict create]
    foreach device $devices {
        lassign [lindex $device 3] drain gate source body
        if {$gate eq $drain && $body eq $source && $drain ne $source
            && ($drain in $free || $source in $free)} {
            dict set below $source $drain 1
        }
    }
    set string {}
    set net out
    while {$net ne "0"} {
        if {![dict exists $below $net] || [dict size [dict get $below $net]] != 1} {
            tandem::fail "rectifier: the nets [join $free {, }] are on no divider or chain node,\
                          and no single string of levels joins them from out to ground"
        }
        set net [lindex [dict keys [dict get $below $net]] 0]
        if {$net in $string || $net eq "out"} {
            tandem::fail "rectifier: the limiter stack through [join $string {, }] turns back on itself"
        }
        if {$net ne "0"} {
            lappend string $net
        }
    }
    foreach net $free {
        if {$net ni $string} {
            tandem::fail "rectifier: the net $net is on no divider, chain node or limiter stack,\
                          so no start holds it"
        }
    }
    # from the top of the string down
    set levels [expr {[llength $string] + 1}]
    set fractions [dict create]
    set index 0
    foreach net $string {
        incr index
        dict set fractions $net [expr {($levels - $index) / double($levels)}]
    }
    return $fractions
}

# A parameter name for a net: v and the net inside the rectifier.
proc tandem::rectifier::param {net} {
    return v[regsub -all {[^a-zA-Z0-9_]} [tandem::proof::local $net] _]
}

# ---------------------------------------------------------------- drive
# An ideal drive sets the amplitude at rf so that the rectifier takes a
# given power. A source drive is a sine behind the source resistance and
# the L-section of the match, a shunt inductor at the rectifier and a
# series capacitor at the source, its amplitude fixed by the available
# power. The L-section rings for several periods after a start from rest,
# so its own state at t = 0 is shot too: the voltage at rf and the
# inductor's current. The series capacitor needs no state, because its
# charge settles through the source resistance within picoseconds. The
# source's phase puts the zero crossing of the fundamental at rf at t = 0,
# as under the ideal drive. A chain node's start then means the same under
# both drives, and the rf state stays a small correction, where an rf held
# far from zero would load every coupling capacitor with a false charge.
#
# STARTS is how a trial sets its start (section 4.1 of the plan). With
# "sources" every start is a DC source of its own that a behavioural
# element joins to its node only at t = 0, and a trial changes it by
# `alter`, which re-reads nothing: a voltage source in the inductor's branch
# sets rf, since the inductor is a short at the operating point, and a
# current source across the inductor sets its current. With "ic" the starts
# are .ic parameters and pwl sources that fall to zero within 1 fs, changed
# by `alterparam`, and every trial needs `reset`, which re-reads the whole
# circuit; the benchmark of benches/steady/trials.tcl and a test keep it to
# compare the two.
proc tandem::rectifier::drive_lines {drive band hz {starts sources}} {
    set sources [expr {$starts eq "sources"}]
    if {[dict get $drive kind] eq "ideal"} {
        return [list [expr {$sources ? "Vrf rf 0 sin(0 0 $hz)" : "Vrf rf 0 sin(0 {amp} $hz)"}]]
    }
    set match [dict get $drive match]
    set reactance [format %.12g [reactance $drive $band]]
    set lines [list [expr {$sources ? "Vsource source 0 sin(0 0 $hz 0 0 0)"
                           : "Vsource source 0 sin(0 {amp} $hz 0 0 {phase})"}] \
                   "Rsource source series [dict get $drive ohm]" \
                   "Cseries series lsec [format %.6g [dict get $match series_f]]" \
                   "Lshunt lsec ground [format %.6g [dict get $match shunt_h]]"]
    if {$sources} {
        lappend lines "Bstart ground 0 V = (time <= 0) ? V(ic_vrf0) : 0" "Vic_vrf0 ic_vrf0 0 0" \
            "Bic_vil0 0 lsec I = (time <= 0) ? V(ic_vil0)/$reactance : 0" "Vic_vil0 ic_vil0 0 0"
    } else {
        lappend lines "Vstart ground 0 pwl(0 {vrf0} 1e-15 0)" \
            "Istart 0 lsec pwl(0 {vil0/$reactance} 1e-15 0)"
    }
    lappend lines "Vrf rf lsec 0"
    return $lines
}

# The sine of the drive for `alter` under STARTS "sources": the source's
# name and its fields, each a number or a parameter of the state.
proc tandem::rectifier::sine {drive hz} {
    if {[dict get $drive kind] eq "ideal"} {
        return [list vrf [list 0 amp $hz]]
    }
    return [list vsource [list 0 amp $hz 0 0 phase]]
}

# The shunt inductor's reactance at the band, which turns its current into
# volts for the shooting. The form's drive frequency is warped so that the
# trapezoid rule gives every reactance its value at the band, so the band
# is right here and in the L-section's start under either form.
proc tandem::rectifier::reactance {drive band} {
    expr {2.0 * acos(-1) * $band * [dict get $drive match shunt_h]}
}

# The L-section's start {vrf0 vil0 phase} for a sine of AMPLITUDE into the
# rectifier taken as the match's Rp parallel to Cp, from the phasors of the
# linear circuit. The phase in degrees turns the voltage at rf onto the
# sine, so that it starts at zero, and the inductor's current then starts
# at its negative peak.
proc tandem::rectifier::rf_start {drive band amplitude} {
    set match [dict get $drive match]
    set omega [expr {2.0 * acos(-1) * $band}]
    set ohm [dict get $drive ohm]
    set gl [expr {1.0 / [dict get $match rp_ohm]}]
    set bl [expr {$omega * [dict get $match cp_f] - 1.0 / ($omega * [dict get $match shunt_h])}]
    set norm [expr {$gl * $gl + $bl * $bl}]
    set rl [expr {$gl / $norm}]
    set xl [expr {-$bl / $norm}]
    set xs [expr {-1.0 / ($omega * [dict get $match series_f])}]

    # V(lsec) = E Zl / (Rs + j Xs + Zl), with E real
    set dr [expr {$ohm + $rl}]
    set di [expr {$xs + $xl}]
    set dn [expr {$dr * $dr + $di * $di}]
    set vr [expr {$amplitude * ($rl * $dr + $xl * $di) / $dn}]
    set vi [expr {$amplitude * ($xl * $dr - $rl * $di) / $dn}]
    set phase [expr {-atan2($vi, $vr) * 180.0 / acos(-1)}]
    return [list 0.0 [expr {-hypot($vr, $vi)}] $phase]
}

# ---------------------------------------------------------------- deck
# The deck: signoff's header and netlist, the drive, the load and the hold
# capacitor, a parameter and an .ic for every state and divider node.
# The deck's direct Newton iterations of a trial's operating point before
# ngspice turns to gmin stepping: its default of 100, not the proof bench's
# 5000, because here every divider node is held by its .ic. At ss_cold and
# -24 dBm the direct iterations of a trial ran out at 5000 before gmin
# stepping converged, in 46.8 s of ngspice, where with a limit of 100 a
# trial of the same kind took 3.1 s to the same output within 1e-11 V; at
# tt, ff_hot and ss_cold at -3 dBm the direct iterations converged within
# 50 and both limits gave the same trial (runs by hand of trials' decks
# from a sweep's log, read with ngspice's rusage).
namespace eval tandem::rectifier {
    variable op_iterations 100
}

proc tandem::rectifier::deck {setup} {
    variable hold
    variable op_iterations
    dict with setup {}
    lassign $tolerance gmin abstol
    set options [tandem::steady::options]
    regsub {abstol=\S+} $options "abstol=[expr {min($abstol, 1e-15)}]" options
    set lines [list "* rectifier steady state" ".include $header" ".include $netlist" \
        ".option noinit $options gmin=$gmin itl1=$op_iterations method=[dict get $form method]" \
        "$tandem::proof::instance rf out 0 rectifier" \
        {*}[drive_lines $drive $band [dict get $form drive_hz] $starts] \
        "Rload out 0 $rload" "Chold out 0 $hold"]
    set nets [concat [dict get $nets chain] [dict get $nets taps] [dict get $nets others]]
    if {$starts eq "sources"} {
        # a source and a start element for every node, and the limiter
        # stack's inner nodes at their share of the output's start
        foreach net $nets {
            set name [param $net]
            lappend lines "Vic_$name ic_$name 0 0" \
                "Bic_$name $net ic_$name I = (time <= 0) ? V($net,ic_$name) : 0"
        }
        dict for {net fraction} [dict get $setup nets stack] {
            set name [param $net]
            lappend lines [format "Bic_%s %s 0 I = (time <= 0) ? V(%s) - %.6g*V(ic_%s) : 0" \
                               $name $net $net $fraction [param out]]
        }
        lappend lines ".end"
        return [join $lines \n]\n
    }
    set declared [list amp=0]
    if {[dict get $drive kind] eq "source"} {
        lappend declared vrf0=0 vil0=0 phase=0
    }
    foreach net $nets {
        lappend declared "[param $net]=0"
    }
    while {[llength $declared]} {
        lappend lines ".param [join [lrange $declared 0 7]]"
        set declared [lrange $declared 8 end]
    }
    set conditions [lmap net $nets {format "v(%s)={%s}" $net [param $net]}]
    # the limiter stack's inner nodes start at their share of the output
    dict for {net fraction} [dict get $setup nets stack] {
        lappend conditions [format "v(%s)={%s*%.6g}" $net [param out] $fraction]
    }
    while {[llength $conditions]} {
        lappend lines ".ic [join [lrange $conditions 0 5]]"
        set conditions [lrange $conditions 6 end]
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- setup
# What a point needs at CORNER: the device fit of the segments, the nets,
# the drive (tandem::rectifier::ideal or tandem::rectifier::source), the
# load and the tolerances of the record's corner.
proc tandem::rectifier::setup {design record corner header netlist fitted drive rload {form warped}} {
    if {![dict exists $record divider $corner gmin_abstol]} {
        tandem::fail "rectifier: the record has no gmin_abstol line at $corner"
    }
    set devices [tandem::divider::segment_devices $fitted $corner]
    set temp [dict get $design corners $corner temp]
    set nets [nets $netlist]
    set setup [dict create design $design record $record corner $corner header $header \
                   netlist $netlist devices $devices temp $temp \
                   constants [constants $devices $temp [dict get $nets segments]] \
                   nets $nets drive $drive rload $rload band [dict get $design band_hz] \
                   tolerance [dict get $record divider $corner gmin_abstol] starts sources]
    return [reform $setup $form $tandem::steady::steps]
}

# The model constants of every segment length among SEGMENTS, from the
# fitted device of that length among DEVICES (a dict by flavour).
proc tandem::rectifier::constants {devices temp segments} {
    set fitted [dict create]
    dict for {flavour device} $devices {
        dict set fitted [length [dict get $device l]] $device
    }
    set result [dict create]
    foreach segment $segments {
        set key [lindex $segment 3]
        if {[dict exists $result $key]} {
            continue
        }
        if {![dict exists $fitted $key]} {
            tandem::fail "rectifier: no segment cell of the fit has the channel length $key um of a divider segment"
        }
        dict set result $key [tandem::equation1::constants [dict get $fitted $key] $temp]
    }
    return $result
}

# SETUP in the form KIND at STEPS a period, with its period.
proc tandem::rectifier::reform {setup kind steps} {
    set form [form $kind [dict get $setup band] $steps]
    return [dict replace $setup form $form period [dict get $form period]]
}

# ---------------------------------------------------------------- form
# The form of a drive at STEPS a period: "band" runs the drive at the band;
# "warped" runs it at the band times x/tan(x), x = pi/STEPS. The trapezoid
# rule gives a capacitor or inductor the reactance of the frequency
# (2/h) tan(w h/2) for a step h, 0.37 % high at 30 steps, which detunes the
# L-section at its loaded Q near 16 by a share of the power that differs by
# corner. Driven at the warped frequency with the step a STEPS-th of its
# period, every charge and flux of the deck, the rectifier's own and the
# wiring's included, takes its reactance at the band at the fundamental.
# The method is pinned to the trapezoid rule, which the warp assumes.
proc tandem::rectifier::form {kind band steps} {
    if {![string is integer -strict $steps] || $steps < 4} {
        tandem::fail "rectifier: the step count '$steps' is not a whole number of at least 4 steps a period"
    }
    if {![tandem::number $band] || $band <= 0} {
        tandem::fail "rectifier: the band '$band' is not a frequency above zero"
    }
    switch -- $kind {
        band {
            set factor 1.0
        }
        warped {
            set x [expr {acos(-1) / $steps}]
            set factor [expr {$x / tan($x)}]
        }
        default {
            tandem::fail "rectifier: the drive form '$kind' is neither band nor warped"
        }
    }
    set hz [expr {$band * $factor}]
    return [dict create kind $kind steps $steps factor $factor band_hz $band drive_hz $hz \
                period [expr {1.0 / $hz}] method trap]
}

# The form as a bench prints it.
proc tandem::rectifier::form_text {form} {
    dict with form {}
    return [format "form %s, drive at %.7g MHz (the band %.7g MHz times %.6f), %d steps a period, trapezoid rule" \
                $kind [expr {$drive_hz / 1e6}] [expr {$band_hz / 1e6}] $factor $steps]
}

proc tandem::rectifier::ideal {} {
    return [dict create kind ideal periods 3]
}

# MATCH is a dict of source_ohm, shunt_h, series_f, rp_ohm and cp_f.
proc tandem::rectifier::source {match} {
    return [dict create kind source ohm [dict get $match source_ohm] match $match periods 3]
}

# ---------------------------------------------------------------- start
# The chain nodes and drive amplitude of the record's limited line nearest
# LEVEL in dBm at the corner, with the model's level of every divider node
# at those drains. Returns a start: a dict of the state list, the levels
# of the other divider nodes by net and, under a source drive, its phase.
proc tandem::rectifier::start {setup level} {
    dict with setup {}
    if {![dict exists $record limited $corner]} {
        tandem::fail "rectifier: the record has no limited lines at $corner"
    }
    set best ""
    dict for {power values} [dict get $record limited $corner] {
        if {$best eq "" || abs($power - $level) < abs([lindex $best 0] - $level)} {
            set best [list $power $values]
        }
    }
    set values [lindex $best 1]
    set voltages [dict create]
    foreach node $tandem::rectifier::chain_nodes value [lrange $values 0 7] {
        dict set voltages $node $value
    }
    set profile [tandem::proof::profile $record $devices $temp $voltages]
    set levels [dict create]
    foreach net [concat [dict get $nets taps] [dict get $nets others]] {
        set local [tandem::proof::local $net]
        if {![dict exists $profile $local]} {
            tandem::fail "rectifier: the model has no level for $net"
        }
        dict set levels $net [dict get $profile $local]
    }
    set state [lrange $values 0 7]
    foreach tap [dict get $nets taps] {
        lappend state [dict get $levels $tap]
        dict unset levels $tap
    }
    if {[dict get $drive kind] eq "ideal"} {
        lappend state [lindex $values 8]
    } else {
        set amplitude [tandem::power::amplitude [tandem::power::watts $level] [dict get $drive ohm]]
        lassign [rf_start $drive $band $amplitude] vrf0 vil0 phase
        lappend state $vrf0 $vil0
        return [dict create state $state levels $levels phase $phase]
    }
    return [dict create state $state levels $levels]
}

# A cold start at LEVEL in FOLDER. Under an ideal drive it is the record's
# start. Under a source drive the chain and taps come from a point solved
# first under an ideal drive taking the available power, in a process of
# its own, and the L-section's start from the rectifier's admittance at
# that point in place of the match's Rp and Cp. A start from the record
# alone leaves the chain far from its solution where the rectifier does not
# take the power the record assumed, and Newton then stalls with the
# L-section still ringing (ff_hot at -18 dBm). Returns {start timepoints}.
proc tandem::rectifier::cold {setup folder level} {
    if {[dict get $setup drive kind] eq "ideal"} {
        return [list [start $setup $level] 0]
    }
    set drive [dict get $setup drive]
    set bridge [dict replace $setup drive [ideal]]
    set id [launch $bridge [file join $folder ideal]]
    try {
        set point [point $bridge $id [tandem::power::watts $level] [start $bridge $level]]
    } finally {
        tandem::spice::stop $id
    }
    lassign [dict get $point admittance] g b
    if {$g <= 0} {
        tandem::fail "rectifier: the ideal point at $level dBm takes no power ($g S)"
    }
    set band [dict get $setup band]
    set omega [expr {2.0 * acos(-1) * $band}]
    set seen [dict get $drive match]
    dict set seen rp_ohm [expr {1.0 / $g}]
    dict set seen cp_f [expr {$b / $omega}]
    set amplitude [tandem::power::amplitude [tandem::power::watts $level] [dict get $drive ohm]]
    lassign [rf_start [dict replace $drive match $seen] $band $amplitude] vrf0 vil0 phase
    set state [lrange [dict get $point state] 0 end-1]
    lappend state $vrf0 $vil0
    set start [dict create state $state levels [dict get $point next levels] phase $phase]
    return [list $start [dict get $point timepoints]]
}

# ---------------------------------------------------------------- bench
# The steady-state bench of tandem::steady for the power WATTS, available
# from a source drive or taken by the chain under an ideal drive, with the
# other divider nodes held in ngspice at the levels of START and the
# source at its phase. Every voltage state moves by at most STEP_CAP in a
# Newton step: at ss_cold above -15 dBm the odd nodes and their AC-coupled
# taps drift together along a direction that the trials barely see, and
# larger steps there carried M3's tap above its cathode.
proc tandem::rectifier::bench {setup id watts start} {
    variable step_cap
    set levels [dict get $start levels]
    dict with setup {}
    set states {}
    foreach net [dict get $nets chain] {
        set kind [expr {$net eq "out" ? "output" : "node"}]
        lappend states [dict create param [param $net] node $net kind $kind cap $step_cap]
    }
    foreach net [dict get $nets taps] {
        lappend states [dict create param [param $net] node $net kind tap cap $step_cap]
    }
    set bench [dict create period $period input rf source vrf output out rload $rload \
                   periods [dict get $drive periods] steps [dict get $form steps] \
                   starts $starts sine [sine $drive [dict get $form drive_hz]] \
                   renewal [expr {[dict exists $setup renewal] ? [dict get $setup renewal] : "columns"}] \
                   probes [concat [dict get $nets chain] [dict get $nets taps] [dict get $nets others]] \
                   model [list tandem::rectifier::residual $setup $id] \
                   fixed [dict create {*}[concat {*}[lmap net [dict get $nets others] {
                       list [param $net] [dict get $levels $net]}]]]]
    if {[dict get $drive kind] eq "ideal"} {
        lappend states [dict create param amp node rf kind drive]
        dict set bench target $watts
    } else {
        dict set bench fixed amp [tandem::power::amplitude $watts [dict get $drive ohm]]
        dict set bench fixed phase [dict get $start phase]
        lappend states [dict create param vrf0 node lsec kind node cap $step_cap] \
            [dict create param vil0 node lsec kind node vector i(lshunt) scale [reactance $drive $band] \
                 cap $step_cap]
    }
    dict set bench states $states
    return $bench
}

# ---------------------------------------------------------------- model block
# The period averages of a segment's current from top to bottom and of its
# slopes in the levels of its top, bottom and gate nets.
proc tandem::rectifier::segment {constants top bottom gate} {
    set current 0.0
    set slope_top 0.0
    set slope_bottom 0.0
    set slope_gate 0.0
    foreach t $top b $bottom g $gate {
        lassign [tandem::equation1::terms $constants [expr {$t - $g}] [expr {$t - $b}]] value gs ds
        set current [expr {$current + $value}]
        set slope_top [expr {$slope_top + $gs + $ds}]
        set slope_bottom [expr {$slope_bottom - $ds}]
        set slope_gate [expr {$slope_gate - $gs}]
    }
    set count [llength $top]
    return [list [expr {$current / $count}] [expr {$slope_top / $count}] \
                [expr {$slope_bottom / $count}] [expr {$slope_gate / $count}]]
}

# Each net's waveform: the trial's own for known nets, the ripple of its
# trial waveform about LEVEL for a net of LEVELS.
proc tandem::rectifier::shifted {waves levels} {
    dict for {net level} $levels {
        if {![dict exists $waves $net]} {
            tandem::fail "rectifier: no waveform of $net"
        }
        set samples [dict get $waves $net]
        set offset [expr {$level - [tcl::mathop::+ {*}$samples] / [llength $samples]}]
        dict set waves $net [lmap v $samples {expr {$v + $offset}}]
    }
    return $waves
}

# The levels of the nets of GROUPS (as tandem::rectifier::groups gives
# them) that balance the period-averaged current of every segment, from
# START (a dict by net), with WAVES a dict by net of the samples of a period
# and CONSTANTS the model constants by channel length.
proc tandem::rectifier::balance {constants groups waves start} {
    variable inner_steps
    variable inner_cap
    variable inner_done
    set result $start
    foreach group $groups {
        lassign $group unknowns touching
        foreach segment $touching {
            foreach net [lrange $segment 0 2] {
                if {![dict exists $waves $net]} {
                    tandem::fail "rectifier: no waveform of $net"
                }
            }
        }
        set index [dict create]
        set k 0
        foreach net $unknowns {
            dict set index $net $k
            incr k
        }
        set size $k
        set levels [lmap net $unknowns {dict get $result $net}]
        for {set iteration 0} {1} {incr iteration} {
            if {$iteration >= $inner_steps} {
                tandem::fail "rectifier: the divider nodes did not balance in $inner_steps steps"
            }
            set local [shifted $waves [dict create {*}[concat {*}[lmap net $unknowns level $levels {
                list $net $level}]]]]
            set value [lrepeat $size 0.0]
            set matrix [lrepeat $size [lrepeat $size 0.0]]
            foreach segment $touching {
                lassign $segment top bottom gate length
                set slopes [lassign [segment [dict get $constants $length] [dict get $local $top] \
                                         [dict get $local $bottom] [dict get $local $gate]] current]
                # the current leaves the top net and enters the bottom one
                foreach end [list $top $bottom] sign {-1 1} {
                    if {![dict exists $index $end]} {
                        continue
                    }
                    set row [dict get $index $end]
                    lset value $row [expr {[lindex $value $row] + $sign * $current}]
                    foreach net [lrange $segment 0 2] slope $slopes {
                        if {[dict exists $index $net]} {
                            set column [dict get $index $net]
                            lset matrix $row $column [expr {[lindex $matrix $row $column] + $sign * $slope}]
                        }
                    }
                }
            }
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

# The net period-averaged current of the segments into each of TAPS.
proc tandem::rectifier::tap_currents {constants segments taps waves} {
    set currents [dict create]
    foreach tap $taps {
        dict set currents $tap 0.0
    }
    foreach segment $segments {
        lassign $segment top bottom gate length
        if {![dict exists $currents $top] && ![dict exists $currents $bottom]} {
            continue
        }
        set current [lindex [segment [dict get $constants $length] [dict get $waves $top] [dict get $waves $bottom] \
                                 [dict get $waves $gate]] 0]
        if {[dict exists $currents $top]} {
            dict set currents $top [expr {[dict get $currents $top] - $current}]
        }
        if {[dict exists $currents $bottom]} {
            dict set currents $bottom [expr {[dict get $currents $bottom] + $current}]
        }
    }
    return [lmap tap $taps {dict get $currents $tap}]
}

# The probes' samples of the last period by net, the first sample left out
# so that each instant of the period counts once, and ground.
proc tandem::rectifier::waves {probes samples} {
    set waves [dict create]
    foreach net $probes {
        dict set waves $net {}
    }
    foreach sample [lrange $samples 1 end] {
        foreach net $probes value $sample {
            dict lappend waves $net $value
        }
    }
    dict set waves 0 [lrepeat [expr {[llength $samples] - 1}] 0.0]
    return $waves
}

# The residual of the tap states of a trial: the model's net current into
# each tap, with the other divider nodes balanced on the trial's waveforms.
# The levels that ngspice holds those nodes at stay fixed for a whole Newton
# solve, so that a trial is a function of its state alone. The balance
# starts from the last trial's levels, which only saves its steps: it runs
# to 1 nV from any start. The balanced levels of every state are kept for
# the next round.
proc tandem::rectifier::residual {setup id values state} {
    variable levels
    variable found
    variable last
    dict with setup {}
    set probes [concat [dict get $nets chain] [dict get $nets taps] [dict get $nets others]]
    set waves [waves $probes [dict get $values probes]]
    if {![info exists last($id)]} {
        set last($id) $levels($id)
    }
    set balanced [balance $constants [dict get $nets groups] $waves $last($id)]
    set last($id) $balanced
    dict set found($id) $state $balanced
    return [tap_currents $constants [dict get $nets segments] [dict get $nets taps] \
                [shifted $waves $balanced]]
}

# ---------------------------------------------------------------- point
# Solves one point at WATTS from START (as tandem::rectifier::start gives
# it) in the ngspice process ID, with JACOBIAN to reuse or empty. Each round
# is a Newton solve with the other divider nodes held at fixed levels; the
# next round holds them at the levels balanced on the solution's waveforms,
# until no level moves by SETTLED. LIMITS may hold the iterations and
# fallbacks of tandem::steady::point. A point that fails leaves the
# timepoints of all its rounds in spent(ID). Returns the point of
# tandem::steady::point summed over the rounds, with the rounds, the
# waveforms of the last period by net, the admittance into the rectifier,
# and the start of a neighbour: the solved state, the balanced levels and
# the source's phase turned onto the fundamental at rf.
namespace eval tandem::rectifier {
    variable rounds  8
    variable settled 1e-3
    variable found
    variable last
    variable spent
}

proc tandem::rectifier::point {setup id watts start {jacobian ""} {limits ""}} {
    variable levels
    variable found
    variable last
    variable spent
    variable rounds
    variable settled
    set held [dict get $start levels]
    set state [dict get $start state]
    set timepoints 0
    set iterations 0
    try {
        for {set round 1} {1} {incr round} {
            set levels($id) $held
            set found($id) [dict create]
            set bench [dict merge [bench $setup $id $watts [dict replace $start levels $held]] $limits]
            set result [tandem::steady::point $id $bench $state $jacobian]
            incr timepoints [dict get $result timepoints]
            incr iterations [dict get $result iterations]
            set state [dict get $result state]
            set jacobian [dict get $result jacobian]
            set balanced [dict get $found($id) $state]
            set change 0.0
            dict for {net level} $balanced {
                set change [expr {max($change, abs($level - [dict get $held $net]))}]
            }
            set held $balanced
            if {$change < $settled} {
                break
            }
            if {$round >= $rounds} {
                tandem::fail "rectifier: the other divider nodes still moved [format %.3g $change] V\
                              after $rounds rounds ([tandem::spice::folder $id])"
            }
        }
    } on error {message options} {
        # the timepoints of a point that failed, every round's
        set spent($id) [expr {$timepoints + $tandem::steady::timepoints($id)}]
        return -options $options $message
    } finally {
        unset -nocomplain levels($id) found($id) last($id)
    }
    dict set result timepoints $timepoints
    dict set result iterations $iterations
    dict set result rounds $round
    dict with setup {}
    set probes [concat [dict get $nets chain] [dict get $nets taps] [dict get $nets others]]
    dict set result waves [shifted [waves $probes [dict get $result probes]] $held]
    dict unset result probes

    set inputs [lrange [dict get $result inputs] 1 end]
    set hz [dict get $form drive_hz]
    set voltage [fundamental [lmap sample $inputs {lreplace $sample 2 2}] $hz]
    set current [fundamental [lmap sample $inputs {list [lindex $sample 0] [expr {-[lindex $sample 2]}]}] $hz]
    dict set result admittance [admittance $voltage $current]
    dict unset result inputs

    set next [dict create state $state levels $held]
    if {[dict exists $start phase]} {
        # the phase the point was solved at, which a committed state keeps
        dict set result phase [dict get $start phase]
        lassign $voltage real imaginary
        dict set next phase [expr {[dict get $start phase] - atan2($imaginary, $real) * 180.0 / acos(-1)}]
    }
    dict set result next $next
    return $result
}

# The ngspice process of a point set at SETUP's corner, in FOLDER.
proc tandem::rectifier::launch {setup folder} {
    tandem::spice::start $folder [deck $setup]
}

# ---------------------------------------------------------------- fundamental
# The fundamental of SAMPLES, {time value} pairs a uniform step apart over
# one period that leaves out one of its ends, as {A cos(a) A sin(a)} of
# A sin(w t + a).
proc tandem::rectifier::fundamental {samples band} {
    set count [llength $samples]
    if {$count < 4} {
        tandem::fail "rectifier: $count samples are too few for a fundamental"
    }
    set omega [expr {2.0 * acos(-1) * $band}]
    set sine 0.0
    set cosine 0.0
    foreach sample $samples {
        lassign $sample time value
        set sine [expr {$sine + $value * sin($omega * $time)}]
        set cosine [expr {$cosine + $value * cos($omega * $time)}]
    }
    return [list [expr {2.0 * $sine / $count}] [expr {2.0 * $cosine / $count}]]
}

# The admittance {G B} of a CURRENT over a VOLTAGE, each a fundamental as
# tandem::rectifier::fundamental gives it.
proc tandem::rectifier::admittance {voltage current} {
    lassign $voltage vr vi
    lassign $current ir ii
    set norm [expr {$vr * $vr + $vi * $vi}]
    if {$norm == 0.0} {
        tandem::fail "rectifier: no fundamental at rf"
    }
    return [list [expr {($ir * $vr + $ii * $vi) / $norm}] [expr {($ii * $vr - $ir * $vi) / $norm}]]
}
