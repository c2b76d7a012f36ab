# ============================================================================
# ngspice.test   the ngspice run layer: folders, pool, results, failures
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [scratch ngspice]
set cases tests/cases/ngspice

proc case {name {values {}} {tables {}}} {
    set handle [open $::cases/$name.sp r]
    set body [read $handle]
    close $handle
    return [dict create name $name folder $::folder/runs/$name title $name header "" \
                temp 27 body $body values $values tables $tables]
}

# Runs the cases and returns the error line, or the results when none.
proc pool {runs {jobs 1}} {
    if {[catch {tandem::ngspice::run_all $runs $jobs} result options]} {
        return [list [dict get $options -errorcode] $result]
    }
    return $result
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- passing runs
test ngspice-1 {a value is read from its name = value line} -body {
    set results [pool [list [case divider mid_v]]]
    dict get $results divider values mid_v
} -result 7.500000e-01

test ngspice-2 {each run has its own folder, one thread and a fixed seed} -body {
    pool [list [case divider mid_v]]
    set init [read_text $folder/runs/divider/.spiceinit]
    list [file exists $folder/runs/divider/deck.sp] [file exists $folder/runs/divider/run.log] \
        [regexp -line {^set num_threads=1$} $init] [regexp -line {^set rndseed=1$} $init]
} -result {1 1 1 1}

test ngspice-3 {a table is read with its header} -body {
    set results [pool [list [case sweep {} sweep.dat]]]
    set table [dict get $results sweep tables sweep.dat]
    list [dict get $table header] [llength [dict get $table rows]] [lindex [dict get $table rows] end end]
} -result {{v-sweep v(mid)} 5 7.50000000e-01}

test ngspice-4 {runs in parallel all finish, each with its progress line} -body {
    set runs {}
    foreach index {1 2 3} {
        set run [case divider mid_v]
        dict set run name divider$index
        dict set run folder $folder/runs/divider$index
        lappend runs $run
    }
    set results [pool $runs 2]
    lsort [dict keys $results]
} -result {divider1 divider2 divider3} -errorOutput {run 1/3 *: done
run 2/3 *: done
run 3/3 *: done
} -match glob

# ---------------------------------------------------------------- failures
test ngspice-5 {a deck that makes ngspice fail fails the run with its folder} -body {
    pool [list [case unknown_subckt]]
} -result [list TANDEM "run unknown_subckt failed: ngspice reported: Error: unknown subckt: x1 top 0 nosuchcell ($folder/runs/unknown_subckt)"] \
  -errorOutput {run 1/1 unknown_subckt: failed
}

test ngspice-6 {a failed measure fails the run} -body {
    lindex [pool [list [case failed_measure mid_v]]] 1
} -result "run failed_measure failed: ngspice reported: Error: measure  mid_v  find(AT) : out of interval ($folder/runs/failed_measure)" \
  -errorOutput {run 1/1 failed_measure: failed
}

test ngspice-7 {a garbled value fails the run} -body {
    lindex [pool [list [case garbled mid_v]]] 1
} -result "run garbled failed: mid_v has a garbled value '1.2.3' ($folder/runs/garbled)" \
  -errorOutput {run 1/1 garbled: failed
}

test ngspice-8 {a missing value fails the run} -body {
    lindex [pool [list [case divider top_v]]] 1
} -result "run divider failed: top_v is missing from the output ($folder/runs/divider)" \
  -errorOutput {run 1/1 divider: failed
}

test ngspice-9 {a value printed twice fails the run} -body {
    lindex [pool [list [case twice mid_v]]] 1
} -result "run twice failed: mid_v is printed 2 times ($folder/runs/twice)" \
  -errorOutput {run 1/1 twice: failed
}

test ngspice-10 {a table that was not written fails the run} -body {
    lindex [pool [list [case divider mid_v sweep.dat]]] 1
} -result "run divider failed: sweep.dat was not written ($folder/runs/divider)" \
  -errorOutput {run 1/1 divider: failed
}

test ngspice-11 {a garbled table value fails} -body {
    list [catch {tandem::ngspice::table $cases/garbled.dat} message] $message
} -result {1 {garbled.dat:4: garbled value '******'}}

test ngspice-12 {a short table row fails} -body {
    list [catch {tandem::ngspice::table $cases/short_row.dat} message] $message
} -result {1 {short_row.dat:3: 1 columns under a header of 2}}

test ngspice-13 {the first failure stops new runs} -body {
    set second [case divider mid_v]
    pool [list [case unknown_subckt] $second] 1
    file exists $folder/runs/divider/deck.sp
} -setup {
    file delete -force $folder/runs/divider
} -result 0 -errorOutput {run 1/2 unknown_subckt: failed
}

test ngspice-14 {the circuit title may say error} -body {
    set run [case divider mid_v]
    dict set run title "error deck"
    dict get [pool [list $run]] divider values mid_v
} -result 7.500000e-01

# ---------------------------------------------------------------- kit header
test ngspice-15 {the header puts the corner's R and C into the process section} -body {
    set library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    set header [tandem::ngspice::header $library {process ss res high cap high}]
    set files {}
    foreach line [split $header \n] {
        if {[regexp {^\.include \S+/(\S+)$} $line -> file]} {
            lappend files $file
        }
    }
    list [lrange $files 0 2] [lrange $files end-1 end] [regexp -line {^\.param mismatch_factor=1$} $header]
} -result {{parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice} {res_high__cap_high.spice res_high__cap_high__lin.spice} 1}

test ngspice-16 {a library section without its end fails} -body {
    list [catch {tandem::ngspice::header $cases/broken.lib {process tt res typical cap typical}} message] $message
} -result [list 1 "kit: $cases/broken.lib has no section .lib tt"]

test ngspice-17 {a corner whose R and C files the kit lacks fails} -body {
    set library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    list [catch {tandem::ngspice::header $library {process tt res high cap typical}} message] \
        [string match "kit: */rescap/res_high__cap_typical.spice is missing for corner tt res high cap typical" $message]
} -result {1 1}

cleanupTests
