# ============================================================================
# steady.test   shooting on the charge balance, and the ngspice pipe
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [file normalize [scratch steady]]
set design [tandem::design::read designs/rect915_1meg.tcl]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

# ---------------------------------------------------------------- slow node
# The node's time constant is 1 GOhm x 1 pF = 1 ms, about 900,000 periods,
# so it moves 0.1 uV a period when 0.1 V off its level.
set slow_deck "[read_text tests/cases/steady/slow_node.sp].end\n"
set slow_bench [dict create period [expr {1.0 / 915e6}] \
                    states [list [dict create param vnode node node kind node]] \
                    input source source vsource output node rload 1e9]

test steady-1 {a slow node reaches its DC level from below and from above} -body {
    set id [tandem::spice::start $folder/slow $slow_deck]
    set result {}
    foreach start {0.0 1.5} {
        set point [tandem::steady::point $id $slow_bench [list $start]]
        lappend result [expr {abs([lindex [dict get $point state] 0] - 0.7) < 1e-3}] \
            [expr {[dict get $point iterations] <= 4}]
    }
    tandem::spice::stop $id
    set result
} -result {1 1 1 1}

test steady-2 {a point that does not converge in its count fails with its folder} -body {
    set id [tandem::spice::start $folder/short $slow_deck]
    set tandem::steady::iterations 0
    set message [failure {tandem::steady::point $id $slow_bench {0.0}}]
    set tandem::steady::iterations 30
    tandem::spice::stop $id
    string match "newton: no convergence in 0 iterations, * ([tandem::shown $folder/short])" $message
} -result 1

# ---------------------------------------------------------------- count
# No run starts once the count is spent, so a point whose runs take T
# timepoints, the last of them t, ends under a count of T - t + 1 and fails
# under T - t, before its last run. Every trial of the slow node takes the
# same count.
test steady-10 {a point ends under a count one above its runs before the last, and fails under that count} -body {
    set id [tandem::spice::start $folder/count $slow_deck]
    set whole [dict get [tandem::steady::point $id $slow_bench {0.0}] timepoints]
    set one [dict get [tandem::steady::measure $id $slow_bench {0.0}] timepoints]
    set result {}
    foreach limit [list [expr {$whole - $one + 1}] [expr {$whole - $one}]] {
        tandem::steady::hold $limit
        lappend result [failure {tandem::steady::point $id $slow_bench {0.0}}]
    }
    set tandem::steady::budget ""
    tandem::spice::stop $id
    list [expr {$whole > 2 * $one}] [lindex $result 0] \
        [string match "newton: no convergence*" [lindex $result 1]] \
        [string match "*steady: the bench's count of [expr {$whole - $one}] timepoints is spent,\
                       [expr {$whole - $one}] run ([tandem::shown $folder/count])*" [lindex $result 1]]
} -result {1 {no failure} 0 1}

test steady-11 {a count that is not a whole number above zero fails} -body {
    lmap limit {abc 0 -5 1.5 {}} {failure {tandem::steady::hold $limit}}
} -cleanup {
    set tandem::steady::budget ""
} -result {{steady: the timepoint count 'abc' is not a whole number above zero}\
    {steady: the timepoint count '0' is not a whole number above zero}\
    {steady: the timepoint count '-5' is not a whole number above zero}\
    {steady: the timepoint count '1.5' is not a whole number above zero}\
    {steady: the timepoint count '' is not a whole number above zero}}

# ---------------------------------------------------------------- study chain
proc chain_point {name netlist level vcomp vcomp1} {
    set id [tandem::spice::start $::folder/$name $netlist]
    tandem::spice::exchange $id "alterparam vcomp=$vcomp\nalterparam vcomp1=$vcomp1"
    set target [tandem::power::watts $level]
    set point [tandem::steady::point $id [tandem::study::bench $::design $target] \
                   [tandem::study::estimate $::design $target]]
    return [list $id $point]
}

proc pce {point} {
    tandem::power::pce [dict get $point pload] [dict get $point pin]
}

# Design review R1: the study bench with every source at 0 V must be the
# chain with every gate on its cathode and M1's on vss.
test steady-3 {the study bench at 0 V equals the uncompensated chain} -body {
    lassign [chain_point zero [tandem::study::netlist $design tt 1] -20 0 0] id zero
    tandem::spice::stop $id
    lassign [chain_point plain [tandem::study::netlist $design tt 0] -20 0 0] id plain
    tandem::spice::stop $id
    expr {abs([pce $zero] - [pce $plain]) < 0.5}
} -result 1

# The tt optimum of the committed record, solved at -18 dBm, then held for
# 1,000 periods (about 30,000 timepoints) from the method's solution.
test steady-4 {a settled point stays settled for 1,000 periods} -body {
    set record [tandem::record::parse designs/rect915_1meg/record.tcl]
    lassign [chain_point hold [tandem::study::netlist $design tt] -18 \
                 [dict get $record study tt vcomp] [dict get $record study tt vcomp1]] id point
    set bench [tandem::study::bench $design [tandem::power::watts -18]]
    set held [tandem::steady::measure $id $bench [dict get $point state] 1000]
    tandem::spice::stop $id
    list [expr {abs([dict get $held vout] / [dict get $point vout] - 1.0) < 0.001}] \
        [expr {[dict get $held timepoints] >= 30000}]
} -result {1 1}

# ---------------------------------------------------------------- pipe
test steady-5 {a dead ngspice process fails with its folder} -body {
    set id [tandem::spice::start $folder/dead $slow_deck]
    exec kill -9 {*}[pid $tandem::spice::process($id,channel)]
    set message [failure {tandem::spice::exchange $id "op"}]
    tandem::spice::stop $id
    set message
} -match glob -result "* ([tandem::shown $folder/dead])"

test steady-6 {a garbled value fails with its folder} -body {
    set id [tandem::spice::start $folder/garbled $slow_deck]
    set message [failure {tandem::spice::values $id {echo "level = 1.2.3"} level}]
    tandem::spice::stop $id
    set message
} -result "level has a garbled value '1.2.3' ([tandem::shown $folder/garbled])"

test steady-7 {an ngspice error fails with its folder} -body {
    set id [tandem::spice::start $folder/error $slow_deck]
    set message [failure {tandem::spice::exchange $id "print v(nosuch)"}]
    tandem::spice::stop $id
    set message
} -match glob -result "ngspice reported: * ([tandem::shown $folder/error])"

# ---------------------------------------------------------------- last period
test steady-8 {a last period off the uniform grid fails} -body {
    set rows {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend rows [list [expr {$k * 1e-9 / 30 * ($k == 25 ? 1.5 : 1.0)}] 0]
    }
    failure {tandem::steady::last_period $rows 1e-9}
} -result {the last period of the trial is not on a uniform time grid}

test steady-9 {a shortened final step is left out of the last period} -body {
    set rows {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend rows [list [expr {$k * 1e-9 / 30}] $k]
    }
    lappend rows [list [expr {40.5 * 1e-9 / 30}] 99]
    set period [tandem::steady::last_period $rows 1e-9]
    list [llength $period] [lindex $period 0 1] [lindex $period end 1]
} -result {31 10 40}

test steady-17 {a relaxed start takes each node at the stop time, and a table that ends elsewhere fails} -body {
    set bench [dict create period 1e-9 states [list [dict create param va node a kind node] \
        [dict create param vb node b kind node scale 2.0] [dict create param amp node rf kind drive]]]
    set rows {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend rows [list [expr {$k * 1e-9 / 30}] $k [expr {-$k}]]
    }
    set stop [expr {40.85 * 1e-9 / 30}]
    set short [concat $rows [list [list $stop 99 7]]]
    list [tandem::steady::boundary $bench $short $stop] \
        [failure {tandem::steady::boundary $bench $rows $stop}]
} -result {{99.0 14.0} {steady: the run ends at 1.33333e-09 s, not at its stop time 1.36167e-09 s}}

# ---------------------------------------------------------------- starts by sources
# The slow node with its start held by a source of its own: the same
# figures as by .ic and reset, each trial counting its own timepoints
# though ngspice counts on without reset.
set sources_deck "[read_text tests/cases/steady/slow_sources.sp].end\n"
set sources_bench [dict merge $slow_bench {starts sources sine {vsource {0.7 0.3 915e6}}}]

test steady-12 {a trial by a start source agrees with one by .ic and reset, and counts its own timepoints} -body {
    set by_ic [tandem::spice::start $folder/by_ic $slow_deck]
    set by_source [tandem::spice::start $folder/by_source $sources_deck]
    set result {}
    foreach start {0.2 1.1 0.2} {
        set a [tandem::steady::measure $by_ic $slow_bench [list $start]]
        set b [tandem::steady::measure $by_source $sources_bench [list $start]]
        lappend result [expr {abs([lindex [dict get $a ends] 0] - [lindex [dict get $b ends] 0]) < 1e-6}] \
            [expr {[dict get $a timepoints] == [dict get $b timepoints]}]
    }
    set point [tandem::steady::point $by_source $sources_bench {0.0}]
    tandem::spice::stop $by_ic
    tandem::spice::stop $by_source
    lappend result [expr {abs([lindex [dict get $point state] 0] - 0.7) < 1e-3}]
} -result {1 1 1 1 1 1 1}

test steady-13 {a state without its start source stops the bench with one line naming the node} -body {
    set id [tandem::spice::start $folder/no_source $sources_deck]
    set bench [dict set sources_bench states [list [dict create param vnode node node kind node] \
                                                    [dict create param vother node other kind node]]]
    set message [failure {tandem::steady::measure $id $bench {0.5 0.5}}]
    tandem::spice::stop $id
    set message
} -result "steady: the state of other has no start source vic_vother in the deck\
           ([tandem::shown $folder/no_source])"

test steady-14 {by sources a trial alters only the starts that changed and the sine, and never resets} -body {
    set bench [dict create period 1e-9 input rf source vrf output out rload 1e6 starts sources \
                   sine {vrf {0 amp 915e6}} \
                   states [list [dict create param vn1 node n1 kind node] [dict create param amp node rf kind drive]]]
    set first [tandem::steady::commands $bench {0.5 0.2} 3 sent14]
    set second [tandem::steady::commands $bench {0.5 0.3} 3 sent14]
    set third [tandem::steady::commands $bench {0.6 0.3} 3 sent14]
    list [lrange [split $first \n] 0 1] [lindex [split $second \n] 0] [lindex [split $third \n] 0] \
        [string match *reset* $first$second$third]
} -result {{{alter vic_vn1 dc = 0.5} {alter @vrf[sin] = [ 0 0.2 915e6 ]}} {alter @vrf[sin] = [ 0 0.3 915e6 ]} {alter vic_vn1 dc = 0.6} 0}

test steady-15 {by .ic a trial sets its parameters and resets} -body {
    set bench [dict create period 1e-9 input rf source vrf output out rload 1e6 \
                   states [list [dict create param vn1 node n1 kind node]]]
    lrange [split [tandem::steady::commands $bench {0.5} 3 sent15] \n] 0 1
} -result {{alterparam vn1=0.5} reset}

test steady-16 {a run's count is the rise of ngspice's count; a count that falls or is missing fails} -body {
    set bench [dict create starts sources]
    list [tandem::steady::counted c16 $bench "Transient timepoints = 98"] \
        [tandem::steady::counted c16 $bench "Transient timepoints = 196"] \
        [failure {tandem::steady::counted c16 $bench "Transient timepoints = 150"}] \
        [failure {tandem::steady::counted c16 $bench "Transient timepoints ="}] \
        [tandem::steady::counted c16b [dict create] "Transient timepoints = 118"]
} -result {98 98 {trial: ngspice's count of timepoints fell from 196 to 150} {trial: no timepoint count in the output} 118}

test steady-18 {a state takes its end values but for the drive and the kinds kept, and too few ends fail} -body {
    set bench {states {{kind node} {kind drive} {kind tap} {kind node}}}
    list [tandem::steady::ends_into $bench {1 2 3 4} {10 30 40} {}] \
        [tandem::steady::ends_into $bench {1 2 3 4} {10 30 40} {tap}] \
        [tandem::steady::ends_into $bench {4 3 2 1} {40 20 10} {tap}] \
        [catch {tandem::steady::ends_into $bench {1 2 3 4} {10 30} {}} message] $message
} -result {{10 2 30 40} {10 2 3 40} {40 3 2 10} 1 {steady: 2 end values for 3 node states}}

cleanupTests
