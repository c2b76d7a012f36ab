# ============================================================================
# flow.tcl   the whole sizing of a design in one fixed order
# ============================================================================

namespace eval tandem::flow {
    # Each step: its name, the files under the flow's folder that it reads,
    # and those that it writes, which are its checkpoint. A step runs when
    # one of its outputs is missing or older than one of its inputs, so a
    # rerun step makes every step after it run again. The first study and
    # chain run without a limiter into open/, the limiter is sized on that
    # partial record, and the second study and chain run with it.
    variable steps {
        fit            {}
                       {fit/NAME/tt.tcl fit/NAME/ss_cold.tcl fit/NAME/ff_hot.tcl}
        study_open     {}
                       {tables/open/study.tsv}
        chain_open     {tables/open/study.tsv}
                       {tables/open/chain.tsv tables/open/nodes.tsv tables/open/currents.tsv}
        record_open    {tables/open/study.tsv tables/open/chain.tsv tables/open/nodes.tsv tables/open/currents.tsv}
                       {tables/open/record.tcl}
        limiter        {tables/open/record.tcl}
                       {tables/limiter_bounds.tsv tables/limiter_stack.tsv tables/limiter_stress.tsv
                        tables/limiter_nodes.tsv tables/limiter_startup.tsv}
        record_limited {tables/open/study.tsv tables/open/chain.tsv tables/open/nodes.tsv tables/open/currents.tsv
                        tables/limiter_bounds.tsv tables/limiter_stack.tsv tables/limiter_stress.tsv
                        tables/limiter_nodes.tsv tables/limiter_startup.tsv}
                       {tables/open/limited.tcl}
        study          {tables/open/limited.tcl}
                       {tables/study.tsv}
        chain          {tables/study.tsv tables/open/limited.tcl}
                       {tables/chain.tsv tables/nodes.tsv tables/currents.tsv}
        divider        {fit/NAME/tt.tcl fit/NAME/ss_cold.tcl fit/NAME/ff_hot.tcl tables/study.tsv tables/chain.tsv
                        tables/nodes.tsv tables/currents.tsv tables/limiter_bounds.tsv tables/limiter_stack.tsv
                        tables/limiter_stress.tsv tables/limiter_nodes.tsv tables/limiter_startup.tsv}
                       {record/NAME.divider.tcl}
        netlist        {record/NAME.divider.tcl}
                       {netlist/rectifier.spice}
        match_sweep    {netlist/rectifier.spice}
                       {tables/match_delivered.tsv tables/match_candidates.tsv tables/match_screen.tsv
                        tables/match_rows.tsv tables/match_points.tsv}
        match          {record/NAME.divider.tcl tables/match_candidates.tsv tables/match_rows.tsv}
                       {record/NAME.tcl match/NAME.tcl}
    }
    variable tables {study chain nodes currents}
    variable limiter_tables {limiter_bounds limiter_stack limiter_stress limiter_nodes limiter_startup}
}

# ---------------------------------------------------------------- plan
# The steps as dicts {name inputs outputs} with the design's NAME filled in.
proc tandem::flow::plan {name} {
    variable steps
    set result {}
    foreach {step inputs outputs} $steps {
        lappend result [dict create name $step \
                            inputs [lmap path $inputs {string map [list NAME $name] $path}] \
                            outputs [lmap path $outputs {string map [list NAME $name] $path}]]
    }
    return $result
}

proc tandem::flow::names {plan} {
    lmap step $plan {dict get $step name}
}

# The step of PLAN that writes PATH, or empty.
proc tandem::flow::writer {plan path} {
    foreach step $plan {
        if {$path in [dict get $step outputs]} {
            return [dict get $step name]
        }
    }
    return ""
}

# Whether STEP must run in FOLDER: an output missing, or older than an input.
proc tandem::flow::stale {folder step} {
    set newest ""
    foreach input [dict get $step inputs] {
        set path [file join $folder $input]
        if {[file exists $path]} {
            set time [file mtime $path]
            if {$newest eq "" || $time > $newest} {
                set newest $time
            }
        }
    }
    foreach output [dict get $step outputs] {
        set path [file join $folder $output]
        if {![file exists $path] || ($newest ne "" && [file mtime $path] < $newest)} {
            return 1
        }
    }
    return 0
}

# The names of the steps of PLAN that a run in FOLDER takes, in order: from
# FROM where given, else from the first stale step, and every step after,
# up to TO where given.
proc tandem::flow::pending {plan folder {from ""} {to ""}} {
    set names [names $plan]
    foreach step [list $from $to] {
        if {$step ne "" && $step ni $names} {
            tandem::fail "flow: unknown step $step ([join $names {, }])"
        }
    }
    if {$to ne "" && $from ne "" && [lsearch -exact $names $to] < [lsearch -exact $names $from]} {
        tandem::fail "flow: the step $to comes before $from"
    }
    set taking 0
    set result {}
    foreach step $plan {
        set name [dict get $step name]
        if {$name eq $from || ($from eq "" && !$taking && [stale $folder $step])} {
            set taking 1
        }
        if {$taking} {
            lappend result $name
        }
        if {$name eq $to} {
            break
        }
    }
    return $result
}

# Every input of STEP exists in FOLDER, or one line names the step that
# writes the first missing one.
proc tandem::flow::ready {plan folder step} {
    foreach input [dict get $step inputs] {
        if {![file exists [file join $folder $input]]} {
            set writer [writer $plan $input]
            tandem::fail "flow: [dict get $step name] needs $input, which\
                          [expr {$writer eq "" ? "no step writes" : "the step $writer writes"}];\
                          run the flow[expr {$writer eq "" ? "" : " from $writer"}]"
        }
    }
}

# ---------------------------------------------------------------- counts
# The rows and the sum of the timepoints column of each table among PATHS,
# as {points timepoints}; tables without that column add rows only.
proc tandem::flow::tally {paths} {
    set points 0
    set timepoints 0
    foreach path $paths {
        if {[file extension $path] ne ".tsv" || ![file isfile $path]} {
            continue
        }
        set lines [tandem::table::lines $path table]
        set column [lsearch -exact [lindex $lines 0 1] timepoints]
        foreach line [lrange $lines 1 end] {
            lassign $line number cells
            incr points
            if {$column < 0} {
                continue
            }
            set count [lindex $cells $column]
            if {![string is integer -strict $count] || $count < 0} {
                tandem::fail "flow: [tandem::shown $path]:$number: timepoints '$count' is not a count"
            }
            incr timepoints $count
        }
    }
    return [list $points $timepoints]
}

# ---------------------------------------------------------------- steps
# Copies each of NAMES (tables without .tsv) from FROM to TO.
proc tandem::flow::copy {names from to} {
    file mkdir $to
    foreach name $names {
        file copy -force [file join $from $name.tsv] [file join $to $name.tsv]
    }
}

# Runs step NAME of DESIGN in FOLDER, the flow's build folder.
proc tandem::flow::run_step {design folder jobs name} {
    variable tables
    variable limiter_tables
    set design_name [dict get $design name]
    set data [file join $folder tables]
    set open [file join $data open]
    set command "tandem-sizer flow --design [tandem::shown [dict get $design path]]"
    switch -- $name {
        fit {
            tandem::fit::main $design all $folder $jobs
        }
        study_open {
            tandem::study::main $design $folder $jobs $command none
            copy study [file join $folder study $design_name] $open
        }
        chain_open {
            tandem::chain::main $design $folder $jobs $command $open none
            copy {chain nodes currents} [file join $folder chain $design_name] $open
        }
        record_open {
            tandem::write_file [file join $open record.tcl] \
                [join [tandem::record::tables $design $open 1] \n]\n
        }
        limiter {
            tandem::limiter::main $design $folder $jobs $command [file join $open record.tcl]
            copy $limiter_tables [file join $folder limiter $design_name] $data
        }
        record_limited {
            copy $limiter_tables $data $open
            tandem::write_file [file join $open limited.tcl] [join [tandem::record::tables $design $open] \n]\n
        }
        study {
            tandem::study::main $design $folder $jobs $command [file join $open limited.tcl]
            copy study [file join $folder study $design_name] $data
        }
        chain {
            tandem::chain::main $design $folder $jobs $command $data [file join $open limited.tcl]
            copy {chain nodes currents} [file join $folder chain $design_name] $data
        }
        divider {
            tandem::record::main $design $folder $data $jobs
            file copy -force [file join $folder record $design_name.tcl] \
                [file join $folder record $design_name.divider.tcl]
        }
        netlist {
            tandem::netlist::main $design $folder
        }
        match_sweep {
            tandem::match::sweep $design $folder $jobs $command
            foreach table {delivered candidates screen rows points} {
                file copy -force [file join $folder match $design_name $table.tsv] \
                    [file join $data match_$table.tsv]
            }
        }
        match {
            file copy -force [file join $folder record $design_name.divider.tcl] \
                [file join $folder record $design_name.tcl]
            tandem::match::main $design $folder $data $jobs $command schematic
        }
        default {
            tandem::fail "flow: unknown step $name"
        }
    }
}

# ---------------------------------------------------------------- run
# The flow of DESIGN in FOLDER from the first stale step, or from FROM, up
# to TO, each step announced as it starts and ends with its points,
# timepoints and time. RUNNER runs a step, so that a test can put its own
# in.
proc tandem::flow::run {design folder jobs {from ""} {runner tandem::flow::run_step} {to ""}} {
    set plan [plan [dict get $design name]]
    set taken [pending $plan $folder $from $to]
    set count [llength $plan]
    set index 0
    set total 0
    foreach step $plan {
        incr index
        set name [dict get $step name]
        if {$name ni $taken} {
            if {$to eq "" || [lsearch -exact [names $plan] $name] <= [lsearch -exact [names $plan] $to]} {
                puts stderr "flow: $index/$count $name: kept, its outputs are newer than its inputs"
            }
            continue
        }
        ready $plan $folder $step
        puts stderr "flow: $index/$count $name: started"
        set start [clock milliseconds]
        {*}$runner $design $folder $jobs $name
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set total [expr {$total + $seconds}]
        foreach output [dict get $step outputs] {
            if {![file exists [file join $folder $output]]} {
                tandem::fail "flow: $name did not write $output"
            }
        }
        lassign [tally [lmap output [dict get $step outputs] {file join $folder $output}]] points timepoints
        puts stderr [format "flow: %d/%d %s: done in %.1f s, %d points, %d timepoints" \
                         $index $count $name $seconds $points $timepoints]
    }
    puts stderr [format "flow: %d of %d steps run in %.1f s" [llength $taken] $count $total]
    return $taken
}

# The figures a user reads first, from the record the flow wrote.
proc tandem::flow::summary {design folder} {
    set path [file join $folder record [dict get $design name].tcl]
    set record [tandem::record::parse $path]
    set lines {}
    foreach field $tandem::chain::fields {
        lappend lines "chain.$field = [lindex [dict get $record chain $field] 0]"
    }
    foreach field {levels units} {
        lappend lines "limiter.$field = [lindex [dict get $record limiter $field] 0]"
    }
    dict for {divider fields} [dict get $record divider] {
        if {[dict exists $fields transistors]} {
            lappend lines "divider.$divider.transistors = [lindex [dict get $fields transistors] 0]"
        }
    }
    if {[dict exists $record match]} {
        dict for {load fields} [dict get $record match] {
            lappend lines "match.$load = [dict get $fields candidate]"
        }
    }
    foreach corner [dict keys [dict get $design corners]] {
        foreach field {vcomp vcomp1 peak_pct window_db} {
            lappend lines "$corner.$field = [lindex [dict get $record study $corner $field] 0]"
        }
        set drifts {}
        dict for {divider fields} [dict get $record divider] {
            if {[dict exists $fields drift_mv_$corner]} {
                lappend drifts [lindex [dict get $fields drift_mv_$corner] 0]
            }
        }
        if {[llength $drifts] == 0} {
            tandem::fail "flow: [tandem::shown $path] gives no divider's drift at $corner"
        }
        lappend lines "$corner.predicted.vcomp_drift_mv = [tandem::sig4 [tcl::mathfunc::max {*}$drifts]]"
    }
    lappend lines {*}[predicted $folder $record]
    return $lines
}

# The rows that the match sweep's confirming sweep predicts through each
# load's chosen candidate, a line a corner and row, where the flow has
# swept the match.
proc tandem::flow::predicted {folder record} {
    set path [file join $folder tables match_rows.tsv]
    if {![file exists $path] || ![dict exists $record match]} {
        return {}
    }
    set lines {}
    set rows [tandem::match::read_rows $path]
    dict for {load fields} [dict get $record match] {
        set chosen [dict get $fields candidate]
        set found 0
        foreach row $rows {
            lassign $row other candidate corner form peak peak_dbm range low high sensitivity
            if {$other ne $load || $candidate ne $chosen || $form ne "available"} {
                continue
            }
            incr found
            lappend lines "$load.$corner.predicted.peak_pce_pct = $peak" \
                "$load.$corner.predicted.pce15_range_db = $range" \
                "$load.$corner.predicted.sensitivity_1v_dbm = $sensitivity"
        }
        if {!$found} {
            tandem::fail "flow: [tandem::shown $path] holds no confirming sweep of load $load through its chosen $chosen"
        }
    }
    return $lines
}

proc tandem::flow::main {design build jobs from to} {
    set folder [file join $build flow [dict get $design name]]
    run $design $folder $jobs $from tandem::flow::run_step $to
    if {[file exists [file join $folder record [dict get $design name].tcl]]} {
        puts [join [summary $design $folder] \n]
    }
}
