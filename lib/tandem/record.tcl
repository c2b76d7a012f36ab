# ============================================================================
# record.tcl   the sizing record, rebuilt from the committed tables
# ============================================================================

namespace eval tandem::record {
    variable depth {study 2 chain 1 nodes 2 currents 2}
}

proc tandem::record::build {design data} {
    set name [dict get $design name]
    set lines [list "# [string repeat = 76]" "# record.tcl   sizing record of $name" \
        "# [string repeat = 76]" \
        "# Written by tandem-sizer record from the tables in [tandem::shown $data]." \
        "# Read as data. Compensation in V, PCE in % (delivered form), power in" \
        "# dBm, node voltages in V, currents in A, area in um2. A window edge, band" \
        "# edge or peak marked end lies on the end of its grid or sweep."]
    set study [tandem::study::read_table [file join $data study.tsv]]
    lappend lines {*}[tandem::study::record $design $study]

    # chain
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
        set window [tandem::study::window $curve]
        lassign [tandem::chain::sensitivity $outputs] level end
        lappend lines [format "chain %-22s %s %s%s" window_dbm_$corner [tandem::sig4 [dict get $window low]] \
                           [tandem::sig4 [dict get $window high]] \
                           [tandem::study::ends [dict get $window low_end] [dict get $window high_end]]]
        lappend lines [format "chain %-22s %s %s%s" peak_$corner [tandem::sig4 [dict get $window peak]] \
                           [dict get $window peak_dbm] [expr {[dict get $window peak_end] ? " end" : ""}]]
        lappend lines [format "chain %-22s %s%s" sensitivity_dbm_$corner [tandem::sig4 $level] \
                           [expr {$end ? " end" : ""}]]
    }

    # node voltages against power
    lappend lines ""
    foreach row $nodes {
        lappend lines [format "nodes %-8s %-4s %s" [lindex $row 0] [lindex $row 7] [lrange $row 8 16]]
    }

    # currents
    lappend lines ""
    foreach row [tandem::chain::read_chosen [file join $data currents.tsv] \
                     $tandem::chain::current_fields "current table" $sizes] {
        foreach field [lrange $tandem::chain::current_fields 7 end] value [lrange $row 7 end] {
            lappend lines [format "currents %-8s %-18s %s" [lindex $row 0] $field $value]
        }
    }
    return [join $lines \n]\n
}

proc tandem::record::main {design build data} {
    set name [dict get $design name]
    set path [file join $build record $name.tcl]
    tandem::write_file $path [build $design $data]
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

# A record as a dict: study and currents by corner and field, chain by
# field, nodes by corner and input power.
proc tandem::record::parse {path} {
    variable depth
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "$shown: cannot read the sizing record"
    }
    set result [dict create]
    set number 0
    foreach line [split [tandem::read_file $path] \n] {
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
