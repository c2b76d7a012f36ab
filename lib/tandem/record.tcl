# ============================================================================
# record.tcl   the sizing record, rebuilt from the committed tables
# ============================================================================

namespace eval tandem::record {
    variable depth {study 2 chain 1 nodes 2 currents 2 limiter 1 limited 2 divider 2 match 1}
    variable proof_levels {-20 -12.5 -5}
}

# The record's lines from the tables in DATA. A PARTIAL record holds the
# study and the chain only, which is what the limiter step reads.
proc tandem::record::tables {design data {partial 0}} {
    set name [dict get $design name]
    set lines [list "# [string repeat = 76]" "# record.tcl   sizing record of $name" \
        "# [string repeat = 76]" \
        "# Written by tandem-sizer record from the tables in [tandem::shown $data]." \
        "# Read as data. Compensation in V, PCE in % (delivered form), power in" \
        "# dBm, node voltages in V, currents in A, area in um2. A window edge, band" \
        "# edge or peak marked end lies on the end of its grid or sweep. A limited" \
        "# line holds n1 to n7, out and the drive amplitude, in V, and those at" \
        "# -12.5 dBm are interpolated in dB from -13 and -12 dBm." \
        "# The divider lines come from the device fit and the divider sizing."]
    tandem::needs record [file join $data study.tsv] study
    set study [tandem::study::read_table [file join $data study.tsv]]
    lappend lines {*}[tandem::study::record $design $study]

    # chain
    foreach table {chain nodes currents} {
        tandem::needs record [file join $data $table.tsv] chain
    }
    set choice [tandem::chain::pick [tandem::chain::read_sweep [file join $data chain.tsv]]]
    set chosen [dict get $choice chosen]
    set sizes [dict get $chosen sizes]
    set window [dict get $chosen window]
    lappend lines ""
    dict for {field value} $sizes {
        lappend lines [format "chain %-22s %s" $field $value]
    }
    lappend lines [format "chain %-22s %s" area_um2 [tandem::sig4 [dict get $chosen area]]]
    lappend lines [format "chain %-22s %s" window_db_sweep [tandem::sig4 [dict get $window width]]]
    lappend lines [format "chain %-22s %s" peak_pct_sweep [tandem::sig4 [dict get $window peak]]]
    set runner [dict get $choice runner]
    if {$runner ne ""} {
        lappend lines [format "chain %-22s %s" runner_up [dict values [dict get $runner sizes]]]
    }

    # the chosen chain at every corner
    set nodes [tandem::chain::read_chosen [file join $data nodes.tsv] \
                   $tandem::chain::node_fields "node table" $sizes]
    foreach corner [dict keys [dict get $design corners]] {
        set curve {}
        set outputs {}
        foreach row $nodes {
            if {[lindex $row 0] eq $corner} {
                lappend curve [list [lindex $row 7] [lindex $row 16]]
                lappend outputs [list [lindex $row 7] [lindex $row 15]]
            }
        }
        if {[llength $curve] == 0} {
            tandem::fail "record: the node table has no row at corner $corner"
        }
        lappend lines {*}[performance chain 22 $corner $curve $outputs]
    }

    # node voltages against power
    lappend lines ""
    foreach row $nodes {
        lappend lines [format "nodes %-8s %-4s %s" [lindex $row 0] [lindex $row 7] [lrange $row 8 16]]
    }

    if {!$partial} {
        lappend lines {*}[limiter $design $data]
        lappend lines {*}[limited $design $data]
    }

    # currents
    lappend lines ""
    foreach row [tandem::chain::read_chosen [file join $data currents.tsv] \
                     $tandem::chain::current_fields "current table" $sizes] {
        foreach field [lrange $tandem::chain::current_fields 7 end] value [lrange $row 7 end] {
            lappend lines [format "currents %-8s %-18s %s" [lindex $row 0] $field $value]
        }
    }
    return $lines
}

# The window, peak and sensitivity lines of a corner, from CURVE pairs
# {pin pce} and OUTPUTS pairs {pin vout}.
proc tandem::record::performance {section width corner curve outputs} {
    set window [tandem::study::window $curve]
    lassign [tandem::chain::sensitivity $outputs] level end
    set field "$section %-${width}s %s"
    return [list \
        [format "$field %s%s" window_dbm_$corner [tandem::sig4 [dict get $window low]] \
             [tandem::sig4 [dict get $window high]] \
             [tandem::study::ends [dict get $window low_end] [dict get $window high_end]]] \
        [format "$field %s%s" peak_$corner [tandem::sig4 [dict get $window peak]] \
             [dict get $window peak_dbm] [expr {[dict get $window peak_end] ? " end" : ""}]] \
        [format "$field%s" sensitivity_dbm_$corner [tandem::sig4 $level] [expr {$end ? " end" : ""}]]]
}

# The limiter lines: the stack chosen from the stack and bound tables, and
# its figures at every corner from the stress, node and startup tables.
proc tandem::record::limiter {design data} {
    foreach table {limiter_bounds limiter_stack limiter_stress limiter_nodes} {
        tandem::needs record [file join $data $table.tsv] limiter
    }
    set rload [dict get $design rload_ohm]
    set bounds [dict create]
    foreach row [tandem::table::read [file join $data limiter_bounds.tsv] \
                     $tandem::limiter::bound_fields 1 "limiter bound table"] {
        dict set bounds [lindex $row 0] [lrange $row 1 2]
    }
    set stack [lmap row [tandem::table::read [file join $data limiter_stack.tsv] \
                             $tandem::limiter::stack_fields 3 "limiter stack table"] {lrange $row 0 end-1}]
    set candidates [tandem::limiter::evaluate $stack $bounds $rload]
    set chosen [tandem::limiter::choose $candidates $bounds]
    set lines [list "" [format "limiter %-24s %s" levels [lindex $chosen 0]] \
                   [format "limiter %-24s %s" units [lindex $chosen 1]]]
    set stress [tandem::table::read [file join $data limiter_stress.tsv] \
                    $tandem::limiter::stress_fields 2 "limiter stress table" \
                    {fet_device fet_pair mim_device mim_pair}]
    set nodes [tandem::table::read [file join $data limiter_nodes.tsv] \
                   $tandem::limiter::node_fields 1 "limiter node table"]
    set startup [tandem::table::read [file join $data limiter_startup.tsv] \
                     $tandem::limiter::startup_fields 1 "limiter startup table"]
    foreach corner [dict keys [dict get $design corners]] {
        lassign [dict get $candidates $chosen corners $corner] onset current hold sink
        lappend lines [format "limiter %-24s %s %s" bounds_v_$corner {*}[lmap v [dict get $bounds $corner] {tandem::sig4 $v}]]
        lappend lines [format "limiter %-24s %s" onset_v_$corner [tandem::sig4 $onset]]
        lappend lines [format "limiter %-24s %s" current_1v_a_$corner [tandem::sig4 $current]]
        lappend lines [format "limiter %-24s %s %s" held_v_sink_a_$corner [tandem::sig4 $hold] [tandem::sig4 $sink]]
        foreach row $stress {
            lassign $row label other level vout fet fet_device fet_pair mim mim_device mim_pair
            if {$other eq $corner && $level == $tandem::limiter::top} {
                set name [expr {$label eq "none" ? "stress_unlimited_$corner" : "stress_$corner"}]
                lappend lines [format "limiter %-24s %s %s %s %s %s %s %s" $name [tandem::sig4 $vout] \
                                   [tandem::sig4 $fet] $fet_device $fet_pair \
                                   [tandem::sig4 $mim] $mim_device $mim_pair]
            }
        }
        set curve {}
        set outputs {}
        foreach row $nodes {
            lassign $row other levels units level
            lassign [lrange $row 11 12] vout pce
            if {$other ne $corner} {
                continue
            }
            if {[list $levels $units] ne $chosen} {
                tandem::fail "record: the limiter node table is of the stack [list $levels $units], not $chosen"
            }
            lappend curve [list $level $pce]
            lappend outputs [list $level $vout]
        }
        lappend lines {*}[performance limiter 24 $corner $curve $outputs]
        foreach row $startup {
            if {[lindex $row 0] eq $corner} {
                lappend lines [format "limiter %-24s %s %s" t90_us_timepoints_$corner \
                                   [tandem::sig4 [lindex $row 2]] [lindex $row 3]]
            }
        }
    }
    return $lines
}

# The chain node voltages with the limiter and the drive amplitude at every
# whole dBm of its sweep, and at each proof power between two of them,
# interpolated in dB.
proc tandem::record::limited {design data} {
    variable proof_levels
    set rows [tandem::table::read [file join $data limiter_nodes.tsv] \
                  $tandem::limiter::node_fields 1 "limiter node table"]
    set lines [list ""]
    foreach corner [dict keys [dict get $design corners]] {
        set points {}
        foreach row $rows {
            if {[lindex $row 0] eq $corner} {
                lappend points [list [lindex $row 3] [concat [lrange $row 4 11] [lindex $row 13]]]
            }
        }
        set points [lsort -real -index 0 $points]
        foreach level $proof_levels {
            if {[lsearch -exact -index 0 -real $points $level] >= 0} {
                continue
            }
            set previous ""
            foreach point $points {
                if {$previous ne "" && [lindex $previous 0] < $level && [lindex $point 0] > $level} {
                    lassign $previous x0 v0
                    lassign $point x1 v1
                    set t [expr {($level - $x0) / double($x1 - $x0)}]
                    lappend points [list $level [lmap a $v0 b $v1 {tandem::sig4 [expr {$a + $t * ($b - $a)}]}]]
                }
                set previous $point
            }
        }
        foreach point [lsort -real -index 0 $points] {
            lappend lines [format "limited %-8s %-5s %s" $corner [lindex $point 0] [lindex $point 1]]
        }
    }
    return $lines
}

proc tandem::record::main {design build data jobs} {
    set name [dict get $design name]
    set path [file join $build record $name.tcl]
    # the tables first, so that a bad table stops the step before the fit
    set lines [tables $design $data]
    set fitted [tandem::fit::devices $design [dict keys [dict get $design corners]] $build $jobs]
    set partial [parse_text [join $lines \n] "the record of $name"]
    lappend lines {*}[tandem::divider::record_lines $design $partial $fitted]
    tandem::write_file $path [join $lines \n]\n
    puts stderr "record: [tandem::shown $path]"

    set study [tandem::study::read_table [file join $data study.tsv]]
    foreach corner [dict keys [dict get $design corners]] {
        tandem::write_file [file join $build plots study_$corner.gp] \
            [tandem::study::plot $study $corner [file normalize [file join $data study.tsv]] \
                 [file normalize [file join $build plots study_$corner.svg]]]
    }
    tandem::write_file [file join $build plots chain_pce.gp] \
        [tandem::chain::plot $design [file normalize [file join $data nodes.tsv]] \
             [file normalize [file join $build plots chain_pce.svg]]]

    set record [parse $path]
    foreach corner [dict keys [dict get $design corners]] {
        foreach field {vcomp vcomp1 peak_pct window_db} {
            puts "$corner.$field = [lindex [dict get $record study $corner $field] 0]"
        }
    }
    puts "chain.area_um2 = [lindex [dict get $record chain area_um2] 0]"
}

# The record at PATH with the lines of SECTION put in place of its own,
# after the other lines.
proc tandem::record::replace {path section lines} {
    set kept {}
    foreach line [split [string trimright [tandem::read_file [parse_path $path]] \n] \n] {
        if {[lindex [split [string trim $line]] 0] ne $section} {
            lappend kept $line
        }
    }
    while {[llength $kept] && [lindex $kept end] eq ""} {
        set kept [lrange $kept 0 end-1]
    }
    tandem::write_file $path [join [concat $kept [list ""] $lines] \n]\n
    parse $path
}

# PATH, failing with one line where no record is there.
proc tandem::record::parse_path {path} {
    if {![file isfile $path]} {
        tandem::fail "[tandem::shown $path]: cannot read the sizing record"
    }
    return $path
}

# The limiter stack {levels units} of the design's committed record, or an
# empty list when the record has none yet.
# The limiter of the record in PATH as {levels units}, empty where the
# record holds none or does not exist, or for the PATH none; the committed
# record by default.
proc tandem::record::stack {design {path ""}} {
    if {$path eq "none"} {
        return {}
    }
    if {$path eq ""} {
        set path [file join $tandem::root designs [dict get $design name] record.tcl]
    }
    if {![file isfile $path]} {
        return {}
    }
    set record [parse $path]
    if {![dict exists $record limiter levels]} {
        return {}
    }
    return [list [lindex [dict get $record limiter levels] 0] [lindex [dict get $record limiter units] 0]]
}

# A record as a dict: study and currents by corner and field, chain by
# field, nodes by corner and input power.
proc tandem::record::parse {path} {
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "$shown: cannot read the sizing record"
    }
    return [parse_text [tandem::read_file $path] $shown]
}

proc tandem::record::parse_text {text shown} {
    variable depth
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || ![dict exists $depth [lindex $line 0]]} {
            tandem::fail "$shown:$number: not a record line"
        }
        set keys [dict get $depth [lindex $line 0]]
        if {[llength $line] < $keys + 2} {
            tandem::fail "$shown:$number: not a record line"
        }
        dict set result {*}[lrange $line 0 $keys] [lrange $line [expr {$keys + 1}] end]
    }
    return $result
}
