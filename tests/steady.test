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

cleanupTests
