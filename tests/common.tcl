# ============================================================================
# common.tcl   helpers shared by the test files
# ============================================================================

# Runs a command with stderr joined to stdout; returns {code output}.
proc run {command {environment {}}} {
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set channel [open |[concat $command [list </dev/null 2>@1]] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $code [string trim $output]]
}

proc last_line {text} {
    return [lindex [split $text \n] end]
}

proc scratch {name} {
    set folder [file join build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
