# ============================================================================
# ngspice.tcl   ngspice runs, one folder and one thread each
# ============================================================================

namespace eval tandem::ngspice {
    variable seed 1
}

# ---------------------------------------------------------------- kit header
# The kit's library section for the process, with the resistor and capacitor
# parameters of the corner put in. The kit has no section for a slow or fast
# process with high or low R and C, so the section is rebuilt from its own
# lines, as the kit builds its hh and ll sections.
proc tandem::ngspice::header {library corner} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set folder [file dirname $library]

    set inside 0
    set lines {}
    foreach line [split [tandem::read_file $library] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$process\$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            set inside 2
            break
        }
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> file]} {
            set nominal {typical nom}
            regsub {parameters_res_nom} $file parameters_res_[string map $nominal $res] file
            regsub {parameters_cap_nom} $file parameters_cap_[string map $nominal $cap] file
            regsub {res_typical__cap_typical} $file res_${res}__cap_${cap} file
            set file [file join $folder $file]
            if {![file isfile $file]} {
                tandem::fail "kit: $file is missing for corner $process res $res cap $cap"
            }
            lappend lines ".include $file"
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        }
    }
    if {$inside != 2} {
        tandem::fail "kit: $library has no section .lib $process"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------- log checks
# ngspice exits 0 after most errors, so its own words are read instead.
proc tandem::ngspice::log_error {log} {
    foreach line [split $log \n] {
        if {[regexp {^(Circuit:|Reset re-loads circuit)} $line]} {
            continue
        }
        if {[regexp -nocase {\merror\M|warning|failed|aborted|interrupted|timestep too small|singular} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Reads each of NAMES once from the lines of LOG that PATTERN splits into a
# name and a value. LABEL goes before a name in an error line.
proc tandem::ngspice::named {log names pattern {label ""}} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp $pattern $line -> name value] && $name in $names} {
            dict lappend found $name $value
        }
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            tandem::fail "$label$name is missing from the output"
        }
        set printed [dict get $found $name]
        if {[llength $printed] > 1} {
            tandem::fail "$label$name is printed [llength $printed] times"
        }
        set value [lindex $printed 0]
        if {![tandem::number $value]} {
            tandem::fail "$label$name has a garbled value '$value'"
        }
        dict set values $name $value
    }
    return $values
}

proc tandem::ngspice::values {log names} {
    return [named $log $names {^\s*(\S+)\s*=\s*(.*?)\s*$}]
}

# A wrdata file with one header line and rows of numbers.
proc tandem::ngspice::table {path} {
    if {![file isfile $path]} {
        tandem::fail "[file tail $path] was not written"
    }
    set lines [split [string trim [tandem::read_file $path]] \n]
    set header [list {*}[lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            tandem::fail "[file tail $path]:$number: [llength $line] columns under a header of [llength $header]"
        }
        foreach value $line {
            if {![tandem::number $value]} {
                tandem::fail "[file tail $path]:$number: garbled value '$value'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        tandem::fail "[file tail $path] holds no rows"
    }
    return [dict create header $header rows $rows]
}

# ---------------------------------------------------------------- one run
# An emptied run folder whose .spiceinit holds the kit's two settings, one
# thread, the fixed seed and any EXTRA lines.
proc tandem::ngspice::folder {folder {extra {}}} {
    variable seed
    file delete -force $folder
    file mkdir $folder
    set lines [list "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" \
                   "set rndseed=$seed" {*}$extra]
    tandem::write_file [file join $folder .spiceinit] [join $lines \n]\n
}

proc tandem::ngspice::prepare {run} {
    set folder [dict get $run folder]
    folder $folder
    tandem::write_file [file join $folder deck.sp] [join [list \
        "* [dict get $run title]" \
        [dict get $run header] \
        ".temp [dict get $run temp]" \
        [string trim [dict get $run body]] \
        ".end" ""] \n]
}

proc tandem::ngspice::judge {run log status} {
    set folder [dict get $run folder]
    tandem::write_file [file join $folder run.log] $log
    set line [log_error $log]
    if {$line ne ""} {
        tandem::fail "ngspice reported: $line"
    }
    if {$status != 0} {
        tandem::fail "ngspice exited with status $status"
    }
    set result [dict create folder $folder log $log \
                    values [values $log [dict get $run values]] tables [dict create]]
    foreach file [dict get $run tables] {
        dict set result tables $file [table [file join $folder $file]]
    }
    return $result
}

# ---------------------------------------------------------------- pool
# Runs every run, up to JOBS at once, and prints a line as each ends. The
# first failure starts no further run and fails the whole set, with its
# folder named, once the runs under way have ended.
proc tandem::ngspice::run_all {runs jobs} {
    set names {}
    set work {}
    foreach run $runs {
        set name [dict get $run name]
        if {$name in $names} {
            tandem::fail "run $name is named twice"
        }
        lappend names $name
        lappend work [list $name [list tandem::ngspice::execute $run]]
    }
    return [tandem::spice::pool $work $jobs run]
}

proc tandem::ngspice::execute {run} {
    set folder [dict get $run folder]
    set shown [tandem::shown $folder]
    if {[catch {prepare $run} message]} {
        tandem::fail "$message ($shown)"
    }
    set binary [auto_execok ngspice]
    if {$binary eq ""} {
        tandem::fail "ngspice is not on PATH ($shown)"
    }
    set here [pwd]
    cd $folder
    set code [catch {open |[list {*}$binary -b deck.sp </dev/null 2>@1] r} channel]
    cd $here
    if {$code} {
        tandem::fail "ngspice did not start: $channel ($shown)"
    }
    set log [tandem::spice::drain $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    if {[catch {judge $run $log $status} result options]} {
        if {[dict get $options -errorcode] ne "TANDEM"} {
            return -options $options $result
        }
        tandem::fail "$result ($shown)"
    }
    return $result
}
