# ============================================================================
# spice.tcl   persistent ngspice processes in pipe mode
# ============================================================================
# One ngspice -p process a run folder reads the kit library once and then
# takes commands. Each exchange ends with an echo of a sentinel line, and
# everything up to it is that exchange's output. Inside a coroutine the
# exchange yields while ngspice works, so several processes run at once.

namespace eval tandem::spice {
    variable count 0
    variable process
}

proc tandem::spice::start {folder deck} {
    variable count
    variable process
    tandem::ngspice::folder $folder {"set numdgt=15" "set wr_singlescale" "set wr_vecnames"}
    tandem::write_file [file join $folder deck.sp] $deck
    set shown [tandem::shown $folder]

    set binary [auto_execok ngspice]
    if {$binary eq ""} {
        tandem::fail "ngspice is not on PATH ($shown)"
    }
    set here [pwd]
    cd $folder
    set code [catch {open |[list {*}$binary -p 2>@1] r+} channel]
    cd $here
    if {$code} {
        tandem::fail "ngspice did not start: $channel ($shown)"
    }
    fconfigure $channel -buffering line -blocking 1
    set id [incr count]
    set process($id,channel) $channel
    set process($id,folder) $shown
    set process($id,path) [file normalize $folder]
    set process($id,sentinel) 0
    set process($id,log) [open [file join $folder run.log] w]
    exchange $id "source deck.sp"
    return $id
}

proc tandem::spice::folder {id} {
    variable process
    return $process($id,folder)
}

proc tandem::spice::path {id} {
    variable process
    return $process($id,path)
}

# Sends COMMANDS and returns what ngspice printed before the sentinel.
# Lines that match one of the EXPECTED patterns are not read as errors.
proc tandem::spice::exchange {id commands {expected {}}} {
    variable process
    set channel $process($id,channel)
    set sentinel "@@tandem [incr process($id,sentinel)]@@"
    if {[catch {
        puts $channel $commands
        puts $channel "echo $sentinel"
        flush $channel
    } message]} {
        tandem::fail "ngspice is gone: $message ($process($id,folder))"
    }

    set lines {}
    set ended 0
    set coroutine [info coroutine]
    if {$coroutine ne ""} {
        fconfigure $channel -blocking 0
        fileevent $channel readable [list $coroutine]
    }
    while {1} {
        set length [gets $channel line]
        if {$length < 0} {
            if {[eof $channel]} {
                break
            }
            yield
            continue
        }
        if {$line eq $sentinel} {
            set ended 1
            break
        }
        lappend lines $line
    }
    if {$coroutine ne ""} {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
    }
    set output [join $lines \n]
    puts $process($id,log) $output
    flush $process($id,log)
    if {!$ended} {
        tandem::fail "ngspice ended before it answered ($process($id,folder))"
    }

    set printed {}
    foreach line $lines {
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        set known 0
        foreach pattern $expected {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            lappend printed $line
        }
    }
    set problem [tandem::ngspice::log_error [join $printed \n]]
    if {$problem ne ""} {
        tandem::fail "ngspice reported: $problem ($process($id,folder))"
    }
    return $output
}

# A measure prints its value as the first word after the equals sign.
proc tandem::spice::values {id commands names} {
    variable process
    set output [exchange $id $commands]
    if {[catch {tandem::ngspice::named $output $names {^\s*(\S+)\s*=\s*(\S+)}} result]} {
        tandem::fail "$result ($process($id,folder))"
    }
    return $result
}

proc tandem::spice::stop {id} {
    variable process
    catch {
        puts $process($id,channel) quit
        flush $process($id,channel)
    }
    catch {close $process($id,channel)}
    catch {close $process($id,log)}
    array unset process $id,*
}

# Reads CHANNEL to its end, yielding while it waits inside a coroutine.
proc tandem::spice::drain {channel} {
    set coroutine [info coroutine]
    if {$coroutine eq ""} {
        return [read $channel]
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list $coroutine]
    set text ""
    while {1} {
        append text [read $channel]
        if {[eof $channel]} {
            break
        }
        yield
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    return $text
}

# ---------------------------------------------------------------- pool
# Runs each job, a command prefix, in a coroutine of its own, up to COUNT at
# once, and prints a line as each ends, naming it by NOUN. The first failure
# starts no further job and fails the set once the jobs under way have ended.
proc tandem::spice::pool {jobs count {noun job}} {
    variable pool
    array unset pool
    set pool(waiting) $jobs
    set pool(running) 0
    set pool(done) 0
    set pool(total) [llength $jobs]
    set pool(results) [dict create]
    set pool(failure) ""
    set pool(noun) $noun
    set index 0
    while {1} {
        while {$pool(running) < $count && [llength $pool(waiting)] > 0 && $pool(failure) eq ""} {
            lassign [lindex $pool(waiting) 0] name command
            set pool(waiting) [lrange $pool(waiting) 1 end]
            incr pool(running)
            after idle [list coroutine [namespace current]::job[incr index] \
                            [namespace current]::job $name $command]
        }
        if {$pool(running) == 0} {
            break
        }
        vwait [namespace current]::pool(done)
    }
    if {$pool(failure) ne ""} {
        tandem::fail $pool(failure)
    }
    return $pool(results)
}

proc tandem::spice::job {name command} {
    variable pool
    set code [catch {{*}$command} result options]
    if {$code && [dict get $options -errorcode] ne "TANDEM"} {
        puts stderr [dict get $options -errorinfo]
        set result "internal error: $result"
    }
    incr pool(running) -1
    set count "$pool(noun) [expr {$pool(done) + 1}]/$pool(total) $name"
    if {$code} {
        puts stderr "$count: failed"
        if {$pool(failure) eq ""} {
            set pool(failure) "$pool(noun) $name failed: $result"
        }
    } else {
        puts stderr "$count: done"
        dict set pool(results) $name $result
    }
    incr pool(done)
}
