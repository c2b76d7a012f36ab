# ============================================================================
# step.tcl   power step from -5 to -18 dBm with the dividers in place
# ============================================================================
# The steady state before the step is the rectifier's own under an ideal
# drive at the design's load (tandem::rectifier::point): the chain nodes,
# the taps and the drive are its states, and the other divider nodes are
# balanced by the element model. The step then runs the drive at the
# record's amplitude of the lower power for 5 us from that state.

namespace eval tandem::step {
    variable from      -5
    variable to        -18
    variable after     5e-6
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
# Runs the bench at CORNER in FOLDER and returns its figures: the margin in
# mV and its device, the timepoints, the Newton iterations of the steady
# state and each main device's margin.
proc tandem::step::run {design record corner header netlist folder fitted} {
    variable from
    variable to
    variable after
    foreach level [list $from $to] {
        if {![dict exists $record limited $corner $level]} {
            tandem::fail "step: the record has no limited line at $corner $level dBm"
        }
    }
    # the step runs under the ideal drive at the band, where the step check
    # of the delivered form holds
    set setup [tandem::rectifier::setup $design $record $corner $header $netlist $fitted \
                   [tandem::rectifier::ideal] [dict get $design rload_ohm] band]
    puts stderr "step: [tandem::rectifier::form_text [dict get $setup form]]"
    set nets [dict get $setup nets]
    set mains [dict get $nets mains]
    foreach main {M1 M2 M3 M4 M5 M6} {
        if {[dict get $mains $main gate] ni [dict get $nets taps]} {
            tandem::fail "step: the gate [dict get $mains $main gate] of $main is on no divider"
        }
    }
    set after_amplitude [lindex [dict get $record limited $corner $to] 8]

    # the steady state before the step from the committed state of the
    # corner, or cold from the record where none is committed
    set load [tandem::match::spice_value [dict get $design rload_ohm]]
    set data [tandem::match::data_of [file join designs [dict get $design name]] [tandem::match::view_of $netlist]]
    lassign [tandem::states::first $setup $data $folder $load $from] start jacobian bridge notes
    foreach note $notes {
        puts stderr "step: note: $note"
    }
    set id [tandem::rectifier::launch $setup $folder]
    try {
        set point [tandem::rectifier::point $setup $id [tandem::power::watts $from] $start $jacobian]
        set timepoints [expr {[dict get $point timepoints] + $bridge}]

        # the step: every state and divider node from the steady state, the
        # drive at the lower power
        set next [dict get $point next]
        set bench [tandem::rectifier::bench $setup $id [tandem::power::watts $from] $next]
        set stepped [lreplace [dict get $next state] end end $after_amplitude]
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
    set probes [concat [dict get $nets chain] [dict get $nets taps] [dict get $nets others]]
    set waves [tandem::rectifier::waves $probes [dict get $result probes]]
    set margins [dict create]
    dict for {main pair} $judged {
        dict set margins $main [lindex [margin [dict create $main $pair] $waves] 0]
    }
    lassign [margin $judged $waves] least worst
    return [dict create margin $least device $worst margins $margins timepoints $timepoints \
                iterations [dict get $point iterations] periods $periods]
}
