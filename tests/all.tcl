# ============================================================================
# all.tcl   runs the test files and judges listed misses
# ============================================================================
# Usage: tclsh tests/all.tcl ?-pending FILE? ?-summary FILE? ?TESTFILE ...?
# Each test file runs in its own tclsh from the project's root. A failing
# case named by a misses:NAME row of the pending list is reported and does
# not fail the run; a listed case that passes does, so that its row goes.

proc fail {message} {
    puts stderr "all.tcl: $message"
    exit 2
}

# ---------------------------------------------------------------- arguments
set pending signoff/pending
set summary ""
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -pending { set pending [lindex $argv [incr index]] }
        -summary { set summary [lindex $argv [incr index]] }
        default {
            if {[string index $word 0] eq "-"} {
                fail "unknown option $word"
            }
            lappend files $word
        }
    }
}
if {$pending eq ""} {
    fail "-pending needs a file"
}
if {[llength $files] == 0} {
    set files [lsort [glob -nocomplain -directory tests *.test]]
}
if {[llength $files] == 0} {
    fail "no test files"
}

# ---------------------------------------------------------------- misses
# A key with a wildcard excuses no case.
proc read_misses {path} {
    if {![file readable $path]} {
        fail "cannot read the pending list $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path:$number: a row needs a key and a reason"
        }
        if {![string match misses:* $key]} {
            continue
        }
        set name [string range $key 7 end]
        if {$name eq ""} {
            fail "$path:$number: a misses row needs a case name"
        }
        if {[string first * $name] < 0} {
            dict set misses $name $reason
        }
    }
    return $misses
}
set misses [read_misses $pending]

# ---------------------------------------------------------------- run files
set passed 0
set failures {}
set broken {}
foreach file $files {
    if {![file readable $file]} {
        lappend broken "$file: cannot be read"
        continue
    }
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel} message]

    set total ""
    set named 0
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failures $name
            incr named
        }
        if {[regexp {:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                 $line -> total filePassed skipped fileFailed]} {
            break
        }
    }
    if {$total eq ""} {
        lappend broken "$file: no tcltest summary (crashed or cut short)"
        puts [string trimright $output]
        continue
    }
    incr passed $filePassed
    if {$skipped > 0} {
        lappend broken "$file: $skipped cases skipped"
    }
    if {$named != $fileFailed} {
        lappend broken "$file: $fileFailed failed, but $named failures were named"
    }
    if {$crashed && $fileFailed == 0} {
        lappend broken "$file: exited with an error: $message"
    }
    puts "[file tail $file]: $filePassed passed, $fileFailed failed"
}

# ---------------------------------------------------------------- judge
set unexpected {}
set missed {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        lappend missed $name
    } else {
        lappend unexpected $name
    }
}
set stale {}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        lappend stale $name
    }
}
foreach name $missed {
    puts "missed (listed): $name  [dict get $misses $name]"
}
foreach name $unexpected {
    puts "FAILED: $name"
}
foreach name $stale {
    puts "FAILED: misses:$name is listed, but no such case failed: remove the row"
}
foreach line $broken {
    puts "FAILED: $line"
}

set failed [expr {[llength $unexpected] + [llength $stale] + [llength $broken]}]
set line "$passed passed, $failed failed"
if {[llength $missed] > 0} {
    puts "[llength $missed] listed misses"
}
puts $line
if {$summary ne ""} {
    file mkdir [file dirname $summary]
    set handle [open $summary w]
    puts $handle $line
    close $handle
}
exit [expr {$failed > 0}]
