# ============================================================================
# trials.tcl   benchmark of the rectifier's trials: sources against .ic
# ============================================================================
# Usage, from the project's root, after make and make states:
#   tclsh benches/steady/trials.tcl ?-j N? ?CASE ...?
#   tclsh benches/steady/trials.tcl --summary ?CASE ...?   (the last run's summary again)
# Run outside CI. It is a benchmark, not a timed test: it prints times and
# counts and judges only that the two ways agree.
#
# The cases, each run in a tclsh of its own under one count of timepoints:
#   before    the pce sweep at tt through the committed 1 MOhm match as it
#             was solved before section 4.1 of the plan changed: starts by
#             .ic parameters, alterparam and reset, the whole Jacobian taken
#             again where the largest step stops shrinking, the first point
#             cold from the record
#   after     the same sweep as the pce bench now solves it: starts by
#             sources changed by alter, columns taken again where their
#             states' steps stop shrinking, the first point from the
#             committed state
#   ss_cold   the pce sweep at ss_cold as the pce bench solves it, whose
#             points at -3 dBm (warm through the match of the tt admittance)
#             and -24 dBm are the hard ones of the plan's probe
#   cold_ss_cold_-20, cold_ff_hot_-20
#             the points of tests rectifier_sim-1 and rectifier_sim-2, cold
#             from the record under the ideal drive
#   cold_ss_cold_-25
#             a cold point at -25 dBm under the ideal drive at ss_cold
#   bridge_ss_cold_-24
#             the cold restart of a warm point at -24 dBm at ss_cold through
#             the match, as tandem::pce::solve starts it again
#   stale     a state one design change old: the tt point at -18 dBm solved
#             through the L-section of the candidate tt-18 of
#             match_candidates.tsv (from the committed state), written as a state,
#             and the point through the committed match solved from it, with
#             the point from the committed state for comparison
# With no case named, every case runs, up to N at once (default 2), and a
# summary follows: each point's timepoints, iterations and trials both
# ways, the time a trial and the ratios of the time a trial and of the
# sweep's timepoints, and the largest difference of output and PCE between
# the two ways at the grid's levels.

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require tandem
cd $tandem::root

namespace eval trials {
    variable cases {before after ss_cold cold_ss_cold_-20 cold_ff_hot_-20 cold_ss_cold_-25 bridge_ss_cold_-24 stale}
    # each case's count of timepoints, so that a hard point ends
    variable counts {before 600000 after 600000 ss_cold 600000 cold_ss_cold_-20 300000
        cold_ff_hot_-20 300000 cold_ss_cold_-25 300000 bridge_ss_cold_-24 300000 stale 100000}
    variable calls 0
    variable micros 0
    variable spice 0
}

# ---------------------------------------------------------------- timing
# Every trial and the ngspice part of it are timed by wrapping the two
# procedures; the wrappers change nothing they return.
rename tandem::steady::trial tandem::steady::trial_untimed
proc tandem::steady::trial {id bench state} {
    set begun [clock microseconds]
    set result [tandem::steady::trial_untimed $id $bench $state]
    incr trials::calls
    incr trials::micros [expr {[clock microseconds] - $begun}]
    return $result
}
rename tandem::steady::measure tandem::steady::measure_untimed
proc tandem::steady::measure {args} {
    set begun [clock microseconds]
    try {
        return [tandem::steady::measure_untimed {*}$args]
    } finally {
        incr trials::spice [expr {[clock microseconds] - $begun}]
    }
}

# Each point of a sweep with its trials and time, from tandem::pce::solve.
rename tandem::pce::solve tandem::pce::solve_untimed
proc tandem::pce::solve {args} {
    set calls $trials::calls
    set micros $trials::micros
    set spice $trials::spice
    set result [tandem::pce::solve_untimed {*}$args]
    lassign [lindex $result 0] level vout pce pin timepoints iterations
    trials::emit [list point $level vout $vout pce $pce timepoints $timepoints iterations $iterations \
                      trials [expr {$trials::calls - $calls}] \
                      seconds [expr {($trials::micros - $micros) * 1e-6}] \
                      spice [expr {($trials::spice - $spice) * 1e-6}]]
    return $result
}

proc trials::emit {record} {
    variable out
    puts $out $record
    flush $out
}

# ---------------------------------------------------------------- a case
proc trials::context {} {
    set design [tandem::design::read designs/rect915_1meg.tcl]
    return [list $design [tandem::match::context $design [file normalize build] 1]]
}

proc trials::source_setup {context design corner} {
    set match [tandem::match::for_load [tandem::match::parse designs/rect915_1meg/match.tcl] schematic 1meg \
                   [dict get $design band_hz]]
    dict set match source_ohm $tandem::power::source_ohm
    return [tandem::match::setup $context $corner [tandem::rectifier::source $match] 1meg]
}

proc trials::run_case {name} {
    variable counts
    tandem::steady::hold [dict get $counts $name]
    lassign [context] design context
    # the parent starts the next case once this one has its fit and
    # circuit files, which every case writes in the same folders
    emit ready
    set folder [file join build runs trials $name]
    file delete -force $folder
    set begun [clock microseconds]
    set code [catch {
        switch -glob -- $name {
            before - after - ss_cold {
                set corner [expr {$name eq "ss_cold" ? "ss_cold" : "tt"}]
                set setup [source_setup $context $design $corner]
                if {$name eq "before"} {
                    dict set setup starts ic
                    dict set setup renewal whole
                } else {
                    dict set setup states [list designs/rect915_1meg 1meg]
                }
                tandem::pce::sweep $setup $folder
            }
            cold_* {
                lassign [split $name _] - corner1 corner2 level
                set setup [tandem::match::setup $context ${corner1}_$corner2 [tandem::rectifier::ideal] 1meg]
                set id [tandem::rectifier::launch $setup $folder]
                try {
                    set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] \
                                   [tandem::rectifier::start $setup $level]]
                } finally {
                    tandem::spice::stop $id
                }
                emit [list point $level vout [dict get $point vout] pce "" \
                          timepoints [dict get $point timepoints] iterations [dict get $point iterations] \
                          trials $trials::calls seconds [expr {$trials::micros * 1e-6}] \
                          spice [expr {$trials::spice * 1e-6}]]
            }
            bridge_* {
                lassign [split $name _] - corner1 corner2 level
                set setup [source_setup $context $design ${corner1}_$corner2]
                lassign [tandem::rectifier::cold $setup [file join $folder bridge] $level] start bridge
                set id [tandem::rectifier::launch $setup $folder]
                try {
                    set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] $start]
                } finally {
                    tandem::spice::stop $id
                }
                emit [list point $level vout [dict get $point vout] \
                          pce [tandem::pce::percent $setup $point $level] \
                          timepoints [expr {[dict get $point timepoints] + $bridge}] \
                          iterations [dict get $point iterations] \
                          trials $trials::calls seconds [expr {$trials::micros * 1e-6}] \
                          spice [expr {$trials::spice * 1e-6}]]
            }
            stale {
                stale $context $design $folder
            }
            default {
                tandem::fail "trials: no case $name"
            }
        }
    } message]
    emit [list end $name ok [expr {!$code}] message [expr {$code ? $message : ""}] \
              used $tandem::steady::used trials $trials::calls \
              seconds [expr {$trials::micros * 1e-6}] spice [expr {$trials::spice * 1e-6}] \
              wall [expr {([clock microseconds] - $begun) * 1e-6}]]
}

# The stale case: each solve is emitted as a point, the first through the
# other match, the second from its state, the third from the committed one.
proc trials::stale {context design folder} {
    set row [tandem::match::named [tandem::match::read_candidates designs/rect915_1meg/match_candidates.tsv] \
                 1meg tt-18]
    if {$row eq ""} {
        tandem::fail "trials: match_candidates.tsv has no 1meg candidate tt-18"
    }
    set other [dict replace [source_setup $context $design tt] \
                   drive [tandem::rectifier::source [tandem::match::drive_of $row]]]
    set committed [source_setup $context $design tt]
    set data designs/rect915_1meg
    # through the other match, from the committed state (a note names it)
    lassign [tandem::states::first $other $data [file join $folder cold] 1meg -18] start jacobian
    set path [file join $folder other.txt]
    set results {}
    foreach {label setup} [list other $other from_other $committed committed $committed] {
        set calls $trials::calls
        set used $tandem::steady::used
        if {$label eq "from_other"} {
            lassign [tandem::states::start $committed $path 1meg -18] start jacobian notes
            foreach note $notes {
                puts stderr "trials: note: $note"
            }
        } elseif {$label eq "committed"} {
            lassign [tandem::states::first $committed $data $folder 1meg -18] start jacobian
        }
        set id [tandem::rectifier::launch $setup [file join $folder $label]]
        try {
            set point [tandem::rectifier::point $setup $id [tandem::power::watts -18] $start $jacobian]
        } finally {
            tandem::spice::stop $id
        }
        if {$label eq "other"} {
            tandem::write_file $path [tandem::states::text $other $point 1meg -18 "benches/steady/trials.tcl"]
        }
        emit [list point -18 vout [dict get $point vout] pce [tandem::pce::percent $setup $point -18] \
                  timepoints [expr {$tandem::steady::used - $used}] iterations [dict get $point iterations] \
                  trials [expr {$trials::calls - $calls}] label $label]
        dict set results $label [dict get $point vout]
    }
    set v [dict get $results committed]
    puts stderr [format "trials: stale: output from the other match's state %.6f V, from the committed state\
                         %.6f V, difference %.3g of the tolerance (0.2 %% or 1 mV)" \
                     [dict get $results from_other] $v \
                     [expr {abs([dict get $results from_other] - $v) / max(0.002 * abs($v), 1e-3)}]]
}

# ---------------------------------------------------------------- summary
proc trials::read_case {path} {
    set points {}
    set end ""
    if {![file exists $path]} {
        return [list $points [list ok 0 message "no output"]]
    }
    foreach line [split [string trim [tandem::read_file $path]] \n] {
        switch -- [lindex $line 0] {
            point { lappend points $line }
            end   { set end [lrange $line 2 end] }
        }
    }
    if {$end eq ""} {
        set end [list ok 0 message "the case ended without its last line"]
    }
    return [list $points $end]
}

proc trials::summary {folder names} {
    set results [dict create]
    foreach name $names {
        dict set results $name [read_case [file join $folder $name.out]]
    }
    puts "\ncase, points, timepoints of every run, trials, seconds of trials (of them ngspice), wall seconds"
    foreach name $names {
        lassign [dict get $results $name] points end
        if {![dict get $end ok]} {
            puts [format "%-20s failed: %s; %d timepoints run" $name [dict get $end message] \
                      [expr {[dict exists $end used] ? [dict get $end used] : 0}]]
        }
        if {[dict exists $end trials]} {
            puts [format "%-20s %2d points, %7d timepoints, %5d trials, %7.1f s (%7.1f s), %7.1f s" $name \
                      [llength $points] [dict get $end used] [dict get $end trials] [dict get $end seconds] \
                      [dict get $end spice] [dict get $end wall]]
        }
        foreach point $points {
            puts [format "    %8.3f dBm  output %-10.5g V  PCE %-8s %%  %6d timepoints  %2d iterations  %4d trials  %s" \
                      [dict get $point point] [dict get $point vout] \
                      [expr {[dict get $point pce] eq "" ? "-" : [format %.4g [dict get $point pce]]}] \
                      [dict get $point timepoints] [dict get $point iterations] [dict get $point trials] \
                      [expr {[dict exists $point label] ? [dict get $point label] : ""}]]
        }
    }
    if {"before" ni $names || "after" ni $names} {
        return
    }
    lassign [dict get $results before] old old_end
    lassign [dict get $results after] new new_end
    if {![dict get $old_end ok] || ![dict get $new_end ok]} {
        puts "\nno comparison: a sweep failed"
        return
    }
    set by_level [dict create]
    foreach point $old {
        dict set by_level [format %g [dict get $point point]] $point
    }
    set worst_v 0.0
    set worst_pce 0.0
    set compared 0
    foreach point $new {
        set level [format %g [dict get $point point]]
        if {![dict exists $by_level $level]} {
            continue
        }
        set other [dict get $by_level $level]
        set v [dict get $point vout]
        set allowed [expr {max(0.002 * abs($v), 1e-3)}]
        set worst_v [expr {max($worst_v, abs($v - [dict get $other vout]) / $allowed)}]
        set worst_pce [expr {max($worst_pce, abs([dict get $point pce] - [dict get $other pce]))}]
        incr compared
    }
    # every run of the process, the first point's bridge among them
    set sum_old [dict get $old_end used]
    set sum_new [dict get $new_end used]
    set per_old [expr {[dict get $old_end seconds] / [dict get $old_end trials]}]
    set per_new [expr {[dict get $new_end seconds] / [dict get $new_end trials]}]
    set spice_old [expr {[dict get $old_end spice] / [dict get $old_end trials]}]
    set spice_new [expr {[dict get $new_end spice] / [dict get $new_end trials]}]
    puts ""
    puts [format "time a trial: before %.3f s (ngspice %.3f s), after %.3f s (ngspice %.3f s), ratio %.3f (ngspice %.3f)" \
              $per_old $spice_old $per_new $spice_new [expr {$per_new / $per_old}] [expr {$spice_new / $spice_old}]]
    puts [format "sweep timepoints: before %d, after %d, ratio %.3f" $sum_old $sum_new \
              [expr {double($sum_new) / $sum_old}]]
    puts [format "agreement at %d common levels: largest output difference %.3f of the tolerance\
                  (0.2 %% or 1 mV), largest PCE difference %.4f points" $compared $worst_v $worst_pce]
}

# ---------------------------------------------------------------- main
proc trials::main {argv} {
    variable cases
    variable out
    if {[lindex $argv 0] eq "--case"} {
        lassign $argv - name path
        set out [open $path w]
        run_case $name
        close $out
        return
    }
    if {[lindex $argv 0] eq "--summary"} {
        # the summary again from the outputs of the last run
        summary [file normalize [file join build runs trials]] [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $cases}]
        return
    }
    set jobs 2
    set names {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {$word eq "-j"} {
            set jobs [tandem::job_count [lindex $argv [incr k]]]
        } elseif {$word in $cases} {
            lappend names $word
        } else {
            tandem::fail "trials: unknown case or option $word ([join $cases {, }])"
        }
    }
    if {[llength $names] == 0} {
        set names $cases
    }
    set folder [file normalize [file join build runs trials]]
    file mkdir $folder
    set waiting $names
    set running [dict create]
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting name]
            set log [file join $folder $name.log]
            file delete [file join $folder $name.out]
            set pid [exec [info nameofexecutable] [info script] --case $name [file join $folder $name.out] \
                         >& $log &]
            dict set running $pid $name
            puts stderr "trials: $name started"
            set output [file join $folder $name.out]
            while {![catch {exec kill -0 $pid}]
                   && (![file exists $output] || ![regexp -line {^(ready|end)} [tandem::read_file $output]])} {
                after 500
            }
        }
        after 2000
        dict for {pid name} $running {
            if {[catch {exec kill -0 $pid}]} {
                dict unset running $pid
                puts stderr "trials: $name ended"
            }
        }
    }
    summary $folder $names
}

if {[catch {trials::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "TANDEM"} {
        puts stderr $message
        exit 1
    }
    puts stderr [dict get $options -errorinfo]
    exit 2
}
