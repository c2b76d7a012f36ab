# ============================================================================
# tandem.tcl   command line and shared helpers of the sizer
# ============================================================================

namespace eval tandem {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# An error the user can act on: one line, no stack.
proc tandem::fail {message} {
    return -code error -errorcode TANDEM $message
}

# Paths under the project are shown relative to it.
proc tandem::shown {path} {
    variable root
    set path [file normalize $path]
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Stops STEP with one line when its input PATH, which the step WRITER
# writes, does not exist.
proc tandem::needs {step path writer} {
    if {![file exists $path]} {
        fail "$step: [shown $path] is missing, which the step $writer writes; run it first, or tandem-sizer flow"
    }
}

proc tandem::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc tandem::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A finite number as text, never NaN or Inf.
proc tandem::number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

# Four significant digits, so that a rebuild on another host writes the same text.
proc tandem::sig4 {value} {
    return [format %.4g $value]
}

proc tandem::corners {design corners} {
    if {$corners eq "all"} {
        return [dict keys [dict get $design corners]]
    }
    foreach corner $corners {
        if {![dict exists $design corners $corner]} {
            tandem::fail "[dict get $design path]: no corner $corner\
                          ([join [dict keys [dict get $design corners]] {, }])"
        }
    }
    return $corners
}

# ---------------------------------------------------------------- commands
proc tandem::usage {} {
    return [join {
        "usage: tandem-sizer COMMAND ?options?"
        ""
        "  fit --corner NAME ?--corner NAME ...? ?--design FILE? ?-j N? ?--build DIR?"
        "      n and Vth of pfet_01v8_lvt and nfet_01v8_lvt at each corner"
        "      (--corner all for every corner of the design)"
        "  study ?--design FILE? ?-j N? ?--build DIR?"
        "      compensation study at every corner, written as a table"
        "  size --step chain|limiter|divider ?--design FILE? ?-j N? ?--build DIR?"
        "      chain sweep at tt, then the chosen chain at every corner, the"
        "      limiter's bounds, stack, stress and startup, or the dividers"
        "      sized from equation (1), written into the record"
        "  record ?--design FILE? ?-j N? ?--build DIR? ?--data DIR?"
        "      sizing record and plot scripts from the committed tables, the"
        "      device fit and the divider sizing"
        "  netlist ?--design FILE? ?--build DIR?"
        "      the rectifier netlist from the record under the build folder"
        "  layout ?--design FILE? ?--build DIR?"
        "      the floorplan of the rectifier's leaf cell instances from the record"
        "      under the build folder, placed by Magic into build/mag/rectifier.mag"
        "  match ?--sweep ?--stage delivered|screen|confirm? ?--view schematic|extracted?? ?--design FILE? ?-j N?"
        "        ?--build DIR? ?--data DIR?"
        "      the L-section of each load rebuilt from the candidate that the"
        "      committed row table chose, or with --sweep the delivered-form"
        "      sweeps, the screen of every candidate over the corners and the"
        "      confirming sweeps through the best, written as tables"
        "  states ?--design FILE? ?-j N? ?--build DIR? ?--data DIR? ?--limits FILE? ?--view schematic|extracted?"
        "      the steady state that each bench's first point starts from, solved"
        "      from the committed one or cold, written under the build folder"
        "  flow ?--design FILE? ?-j N? ?--build DIR? ?--from STEP? ?--to STEP?"
        "      every sizing step of the design in one fixed order, from no tables"
        "      to the netlist and the match, in the build's flow folder; a step"
        "      runs when its tables are missing or older than its inputs"
        "  help"
    } \n]
}

proc tandem::options {words allowed} {
    set options [dict create]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word ni $allowed} {
            fail "unknown option $word"
        }
        if {$index + 1 >= [llength $words]} {
            fail "$word needs a value"
        }
        dict lappend options $word [lindex $words [incr index]]
    }
    return $options
}

proc tandem::job_count {value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "-j needs a whole number of at least 1, not $value"
    }
    return $value
}

# The options every step takes, --design, --build and -j, and EXTRA ones,
# returned as the design file, the build folder, the job count and a dict
# of the extra options.
proc tandem::common {words extra} {
    variable root
    set options [options $words [concat {--design --build -j} $extra]]
    set design [file join $root designs rect915_1meg.tcl]
    set build [file join $root build]
    set jobs 1
    set others [dict create]
    foreach {name values} $options {
        set value [lindex $values end]
        switch -- $name {
            --design { set design $value }
            --build  { set build [file normalize $value] }
            -j       { set jobs [job_count $value] }
            default  { dict set others $name $values }
        }
    }
    return [list $design $build $jobs $others]
}

# The last value of option NAME among EXTRA, as tandem::common returns
# them, or DEFAULT where it is not given.
proc tandem::given {extra name default} {
    expr {[dict exists $extra $name] ? [lindex [dict get $extra $name] end] : $default}
}

proc tandem::main {argv} {
    variable root
    set command [lindex $argv 0]
    set words [lrange $argv 1 end]
    switch -- $command {
        fit {
            lassign [common $words {--corner}] design build jobs extra
            if {![dict exists $extra --corner]} {
                fail "fit needs --corner NAME"
            }
            fit::main [design::read $design] [dict get $extra --corner] $build $jobs
        }
        study {
            lassign [common $words {}] design build jobs
            study::main [design::read $design] $build $jobs "tandem-sizer study [join $words]"
        }
        size {
            lassign [common $words {--step}] design build jobs extra
            if {![dict exists $extra --step]} {
                fail "size needs --step chain, limiter or divider"
            }
            set step [lindex [dict get $extra --step] end]
            switch -- $step {
                chain {
                    chain::main [design::read $design] $build $jobs "tandem-sizer size [join $words]"
                }
                limiter {
                    limiter::main [design::read $design] $build $jobs "tandem-sizer size [join $words]"
                }
                divider {
                    set design [design::read $design]
                    record::main $design $build [file join $root designs [dict get $design name]] $jobs
                    divider::report [record::parse [file join $build record [dict get $design name].tcl]]
                }
                default {
                    fail "size: unknown step $step (chain, limiter, divider)"
                }
            }
        }
        record {
            lassign [common $words {--data}] design build jobs extra
            set design [design::read $design]
            set data [given $extra --data [file join $root designs [dict get $design name]]]
            record::main $design $build $data $jobs
        }
        netlist {
            lassign [common $words {}] design build
            netlist::main [design::read $design] $build
        }
        layout {
            lassign [common $words {}] design build
            layout::main [design::read $design] $build
        }
        match {
            set sweep [expr {"--sweep" in $words}]
            set words [lsearch -all -inline -not -exact $words --sweep]
            lassign [common $words {--data --row --stage --view}] design build jobs extra
            if {[dict exists $extra --row]} {
                match::row_main [design::read $design] $build [lindex [dict get $extra --row] end]
                return
            }
            set design [design::read $design]
            set data [given $extra --data [file join $root designs [dict get $design name]]]
            set command "tandem-sizer match [join [lrange $argv 1 end]]"
            foreach option {--stage --view} {
                if {[dict exists $extra $option] && !$sweep} {
                    fail "match: $option needs --sweep"
                }
            }
            if {$sweep} {
                match::sweep $design $build $jobs $command [given $extra --stage all] \
                    [given $extra --view schematic]
            } else {
                match::main $design $build $data $jobs "tandem-sizer match"
            }
        }
        flow {
            lassign [common $words {--from --to}] design build jobs extra
            flow::main [design::read $design] $build $jobs [given $extra --from ""] [given $extra --to ""]
        }
        states {
            lassign [common $words {--data --limits --view}] design build jobs extra
            set design [design::read $design]
            set data [given $extra --data [file join $root designs [dict get $design name]]]
            set limits [given $extra --limits [file join $root signoff rectifier.limits.toml]]
            set view [given $extra --view schematic]
            match::check_view $view
            states::main $design $build $data $limits $jobs "tandem-sizer states" $view
        }
        help - "" {
            puts [usage]
        }
        default {
            fail "unknown command $command (tandem-sizer help)"
        }
    }
}
