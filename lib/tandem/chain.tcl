# ============================================================================
# chain.tcl   chain netlist, chain sweep and node voltages against power
# ============================================================================

namespace eval tandem::chain {
    variable fields {pmos_units pmos_l nmos_units mim_units}
    variable margin 1.0
    variable scale  0.005
}

# ---------------------------------------------------------------- sizes
# A PMOS stage unit longer than the drawn 0.35 um has a cell of its own.
proc tandem::chain::cell {length} {
    if {$length == 0.35} {
        return rect_stage_p
    }
    return [format rect_stage_p_l%03d [expr {round($length * 100)}]]
}

proc tandem::chain::check {sizes} {
    variable fields
    foreach field $fields {
        if {![dict exists $sizes $field]} {
            tandem::fail "chain: $field is missing"
        }
        set value [dict get $sizes $field]
        if {![tandem::number $value]} {
            tandem::fail "chain: $field '$value' is not a number"
        }
        if {$field eq "pmos_l"} {
            if {$value < 0.35} {
                tandem::fail "chain: pmos_l $value is below 0.35 um"
            }
            continue
        }
        if {$value != round($value)} {
            tandem::fail "chain: $field $value is not a whole number of units"
        }
        if {$value < 1} {
            tandem::fail "chain: $field is $value, every device and capacitor needs at least one unit"
        }
    }
}

# ---------------------------------------------------------------- netlist
# The chain of the plan from leaf subcircuits, every unit its own instance.
# Its ports are the chain nodes and the gates of M1 to M6, so that a bench or
# the rectifier puts ideal sources or dividers on them.
proc tandem::chain::netlist {sizes} {
    check $sizes
    set pmos [expr {int([dict get $sizes pmos_units])}]
    set nmos [expr {int([dict get $sizes nmos_units])}]
    set mim [expr {int([dict get $sizes mim_units])}]
    set stage [cell [dict get $sizes pmos_l]]

    set lines [list ".subckt chain rf out vss n1 n2 n3 n4 n5 n6 n7 g1 g2 g3 g4 g5 g6"]
    for {set unit 1} {$unit <= $nmos} {incr unit} {
        lappend lines "XM1_$unit vss n1 g1 vss rect_stage_n"
    }
    foreach device {2 3 4 5 6 7 8} {
        set anode n[expr {$device - 1}]
        set cathode [expr {$device == 8 ? "out" : "n$device"}]
        set gate [expr {$device <= 6 ? "g$device" : $cathode}]
        for {set unit 1} {$unit <= $pmos} {incr unit} {
            lappend lines "XM${device}_$unit $anode $cathode $gate $cathode $stage"
        }
    }
    foreach node {1 2 3 4 5 6 7} {
        set other [expr {$node % 2 ? "rf" : "vss"}]
        for {set unit 1} {$unit <= $mim} {incr unit} {
            lappend lines "XC${node}_$unit n$node $other mim_unit"
        }
    }
    lappend lines ".ends chain"
    return [join $lines \n]\n
}

# The schematic of a stage unit at a length not drawn yet, for the sweep
# bench only: the drawn unit's netlist with its length changed.
proc tandem::chain::stage_schematic {length} {
    set text [tandem::read_file [file join $tandem::root cells rect_stage_p.spice]]
    set name [cell $length]
    regsub -all {rect_stage_p} $text $name text
    if {![regsub {l=0\.35} $text "l=$length" text]} {
        tandem::fail "chain: cells/rect_stage_p.spice has no l=0.35 to change"
    }
    return $text
}

# ---------------------------------------------------------------- bench
# The sizing bench: the chain, the ideal compensation sources of the study,
# the drive, the load and the hold capacitor.
proc tandem::chain::deck {design corner sizes {limiter ""}} {
    set settings [dict get $design corners $corner]
    set root $tandem::root
    set length [dict get $sizes pmos_l]
    set stage [cell $length]
    set lines [list "* chain sizing bench at $corner" \
        [tandem::ngspice::header [dict get $design library] $settings] \
        ".temp [dict get $settings temp]" \
        ".option noinit [tandem::steady::options]" \
        ".include $root/cells/rect_stage_n.spice" \
        ".include $root/cells/mim_unit.spice"]
    if {[file exists [file join $root cells $stage.spice]]} {
        lappend lines ".include $root/cells/$stage.spice"
    } else {
        lappend lines [stage_schematic $length]
    }
    lappend lines [netlist $sizes] \
        ".param amp=0.1 vcomp=0 vcomp1=0" \
        ".param vn1=0 vn2=0 vn3=0 vn4=0 vn5=0 vn6=0 vn7=0 vout=0" \
        "Vrf rf 0 sin(0 {amp} [dict get $design band_hz])" \
        "Xchain rf out 0 n1 n2 n3 n4 n5 n6 n7 g1 g2 g3 g4 g5 g6 chain" \
        "Vg1 g1 0 {vcomp1}"
    foreach device {2 3 4 5 6} {
        lappend lines "Vg$device n$device g$device {vcomp}"
    }
    set conditions {}
    foreach node {n1 n2 n3 n4 n5 n6 n7 out} {
        lappend conditions "v($node)={v$node}"
    }
    if {$limiter ne ""} {
        lappend lines ".include $root/cells/lim_stage_p.spice" \
            [tandem::limiter::netlist {*}$limiter] "Xlim out 0 limiter"
    }
    lappend lines "Rload out 0 [dict get $design rload_ohm]" \
        "Chold out 0 $tandem::study::hold" ".ic [join $conditions]" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- area
# A cell's area from the bounding box of its drawn rectangles. A stage unit
# not drawn yet is estimated as the drawn one widened by its extra length.
proc tandem::chain::cell_area {name} {
    variable scale
    set path [file join $tandem::root cells $name.mag]
    set extra 0.0
    if {![file exists $path] && [regexp {^rect_stage_p_l(\d+)$} $name -> hundredths]} {
        set extra [expr {[scan $hundredths %d] / 100.0 - 0.35}]
        set name rect_stage_p
    }
    lassign [cell_box $name] x1 y1 x2 y2
    return [expr {(($x2 - $x1) * $scale + $extra) * ($y2 - $y1) * $scale}]
}

# The bounding box of a drawn cell's rectangles, in Magic's internal units.
proc tandem::chain::cell_box {name} {
    set path [file join $tandem::root cells $name.mag]
    if {![file exists $path]} {
        tandem::fail "chain: no drawn cell $name"
    }
    set box {}
    foreach line [split [tandem::read_file $path] \n] {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$box eq ""} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box a b c d
                set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                             [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
        }
    }
    if {$box eq ""} {
        tandem::fail "chain: [tandem::shown $path] has no rectangles"
    }
    return $box
}

# The chain's layout area: seven PMOS devices, M1 and seven capacitors.
proc tandem::chain::area {sizes} {
    check $sizes
    return [expr {7 * [dict get $sizes pmos_units] * [cell_area [cell [dict get $sizes pmos_l]]]
                  + [dict get $sizes nmos_units] * [cell_area rect_stage_n]
                  + 7 * [dict get $sizes mim_units] * [cell_area mim_unit]}]
}

# ---------------------------------------------------------------- pick
# CANDIDATES are {sizes rows} pairs. The best has the widest window, the
# higher peak breaking a tie. A candidate is within the margin of the best
# when its PCE is no more than MARGIN points below the best's at every power
# inside the best's window. Of those the smallest layout is chosen. The
# runner-up is the next in that order, then the other candidates by area.
proc tandem::chain::pick {candidates} {
    variable margin
    if {[llength $candidates] == 0} {
        tandem::fail "chain: no candidate to pick from"
    }
    set scored {}
    foreach candidate $candidates {
        lassign $candidate sizes rows
        set window [tandem::study::window [tandem::study::curve $rows]]
        lappend scored [dict create sizes $sizes rows $rows area [area $sizes] \
                            width [dict get $window width] peak [dict get $window peak] window $window]
    }
    set best [lindex $scored 0]
    foreach item [lrange $scored 1 end] {
        if {[dict get $item width] > [dict get $best width]
            || ([dict get $item width] == [dict get $best width]
                && [dict get $item peak] > [dict get $best peak])} {
            set best $item
        }
    }

    set reference [dict create]
    foreach row [dict get $best rows] {
        lassign $row level vout pce
        if {$pce >= $tandem::study::threshold} {
            dict set reference $level $pce
        }
    }
    set within {}
    set outside {}
    foreach item $scored {
        set shortfall 0.0
        set where ""
        set levels [dict create]
        foreach row [dict get $item rows] {
            dict set levels [lindex $row 0] [lindex $row 2]
        }
        dict for {level pce} $reference {
            if {![dict exists $levels $level]} {
                set shortfall Inf
                set where $level
                break
            }
            set gap [expr {$pce - [dict get $levels $level]}]
            if {$gap > $shortfall} {
                set shortfall $gap
                set where $level
            }
        }
        dict set item shortfall $shortfall
        dict set item where $where
        if {$shortfall <= $margin} {
            lappend within $item
        } else {
            lappend outside $item
        }
    }
    set order [concat [lsort -command [list tandem::chain::by_area] $within] \
                   [lsort -command [list tandem::chain::by_area] $outside]]
    set chosen [lindex $order 0]
    set runner [lindex $order 1]
    set reason ""
    if {$runner ne ""} {
        if {[dict get $runner shortfall] <= $margin} {
            set reason [format "within %.4g point of the best, %.4g um2 larger" $margin \
                            [expr {[dict get $runner area] - [dict get $chosen area]}]]
        } else {
            set reason [format "%.3g points below the best at %s dBm" \
                            [dict get $runner shortfall] [dict get $runner where]]
        }
    }
    return [dict create chosen $chosen best $best runner $runner reason $reason]
}

proc tandem::chain::by_area {a b} {
    set difference [expr {[dict get $a area] - [dict get $b area]}]
    if {$difference != 0} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    if {[dict get $a width] != [dict get $b width]} {
        return [expr {[dict get $a width] > [dict get $b width] ? -1 : 1}]
    }
    return [expr {[dict get $a peak] > [dict get $b peak] ? -1 : ([dict get $a peak] < [dict get $b peak])}]
}

proc tandem::chain::describe {sizes} {
    return [format "%d PMOS units of L %s um, %d NMOS units, %d MIM units" \
                [dict get $sizes pmos_units] [dict get $sizes pmos_l] \
                [dict get $sizes nmos_units] [dict get $sizes mim_units]]
}

# ---------------------------------------------------------------- sweeps
# Every chain of the design's grids.
proc tandem::chain::candidates {design} {
    set result {}
    foreach pmos [tandem::design::grid $design chain_pmos_units] {
        foreach length [tandem::design::grid $design chain_pmos_l] {
            foreach nmos [tandem::design::grid $design chain_nmos_units] {
                foreach mim [tandem::design::grid $design chain_mim_units] {
                    lappend result [dict create pmos_units $pmos pmos_l $length \
                                        nmos_units $nmos mim_units $mim]
                }
            }
        }
    }
    return $result
}

proc tandem::chain::label {sizes} {
    return [format p%dl%s_n%d_c%d [dict get $sizes pmos_units] [dict get $sizes pmos_l] \
                [dict get $sizes nmos_units] [dict get $sizes mim_units]]
}

# Every candidate at tt with the study's tt optimum and LIMITER, one column
# a job.
proc tandem::chain::sweep {design build jobs optimum {limiter ""}} {
    set work {}
    foreach sizes [candidates $design] {
        set name [label $sizes]
        lappend work [list $name [list tandem::study::column $design \
            [deck $design tt $sizes $limiter] [file join $build runs chain $name] \
            [dict get $optimum tt vcomp] [dict get $optimum tt vcomp1]]]
        dict set keys $name $sizes
    }
    set results [tandem::spice::pool $work $jobs]
    set table {}
    dict for {name rows} $results {
        lappend table [list [dict get $keys $name] $rows]
    }
    return $table
}

# The chosen chain at every corner with that corner's optimum.
proc tandem::chain::nodes {design build jobs optimum sizes} {
    set work {}
    foreach corner [dict keys [dict get $design corners]] {
        lappend work [list $corner [list tandem::study::column $design \
            [deck $design $corner $sizes] [file join $build runs nodes $corner] \
            [dict get $optimum $corner vcomp] [dict get $optimum $corner vcomp1]]]
    }
    return [tandem::spice::pool $work $jobs]
}

# ---------------------------------------------------------------- currents
# Forward current at 50 and 100 mV and blocking current at 1 V of the chosen
# PMOS and NMOS devices, each with its gate at its corner's compensation:
# the PMOS gate below its cathode, M1's gate above vss.
proc tandem::chain::currents_body {sizes vcomp vcomp1} {
    set pmos [dict get $sizes pmos_units]
    set nmos [dict get $sizes nmos_units]
    set stage [cell [dict get $sizes pmos_l]]
    set lines [list "Vpgate pgate 0 [expr {-$vcomp}]" "Vngate ngate 0 $vcomp1"]
    foreach {name drop} {fwd50 0.05 fwd100 0.1 block -1} {
        lappend lines "Vp$name p$name 0 $drop" "Vn$name n$name 0 [expr {-$drop}]"
        for {set unit 1} {$unit <= $pmos} {incr unit} {
            lappend lines "Xp${name}_$unit p$name 0 pgate 0 $stage"
        }
        for {set unit 1} {$unit <= $nmos} {incr unit} {
            lappend lines "Xn${name}_$unit 0 n$name ngate 0 rect_stage_n"
        }
    }
    lappend lines ".control" "op" \
        "let pmos_forward_50m = -i(vpfwd50)" "let pmos_forward_100m = -i(vpfwd100)" \
        "let pmos_blocking_1v = i(vpblock)" \
        "let nmos_forward_50m = i(vnfwd50)" "let nmos_forward_100m = i(vnfwd100)" \
        "let nmos_blocking_1v = -i(vnblock)" \
        "print pmos_forward_50m pmos_forward_100m pmos_blocking_1v" \
        "print nmos_forward_50m nmos_forward_100m nmos_blocking_1v" ".endc"
    return [join $lines \n]
}

proc tandem::chain::currents {design build jobs optimum sizes} {
    variable current_names
    set root $tandem::root
    set stage [cell [dict get $sizes pmos_l]]
    set runs {}
    foreach corner [dict keys [dict get $design corners]] {
        set settings [dict get $design corners $corner]
        set includes [list ".include $root/cells/rect_stage_n.spice"]
        if {[file exists [file join $root cells $stage.spice]]} {
            lappend includes ".include $root/cells/$stage.spice"
        } else {
            lappend includes [stage_schematic [dict get $sizes pmos_l]]
        }
        lappend runs [dict create name currents/$corner \
            folder [file join $build runs currents $corner] \
            title "chain device currents at $corner" \
            header [tandem::ngspice::header [dict get $design library] $settings] \
            temp [dict get $settings temp] \
            body "[join $includes \n]\n.option gmin=1e-18 abstol=1e-18\n[currents_body $sizes \
                      [dict get $optimum $corner vcomp] [dict get $optimum $corner vcomp1]]" \
            values $current_names tables {}]
    }
    set results [tandem::ngspice::run_all $runs $jobs]
    set table [dict create]
    foreach corner [dict keys [dict get $design corners]] {
        dict set table $corner [dict get $results currents/$corner values]
    }
    return $table
}

namespace eval tandem::chain {
    variable current_names {pmos_forward_50m pmos_forward_100m pmos_blocking_1v
                            nmos_forward_50m nmos_forward_100m nmos_blocking_1v}
}

# ---------------------------------------------------------------- tables
namespace eval tandem::chain {
    variable sweep_fields {pmos_units pmos_l nmos_units mim_units pin_dbm vout_v pce_pct amp_v
                           iterations timepoints}
    variable node_fields {corner pmos_units pmos_l nmos_units mim_units vcomp vcomp1 pin_dbm
                          n1 n2 n3 n4 n5 n6 n7 out pce_pct amp_v iterations timepoints}
    variable current_fields {corner pmos_units pmos_l nmos_units mim_units vcomp vcomp1
                             pmos_forward_50m pmos_forward_100m pmos_blocking_1v
                             nmos_forward_50m nmos_forward_100m nmos_blocking_1v}
    variable counts {pmos_units nmos_units mim_units pin_dbm iterations timepoints}
}

proc tandem::chain::sizes_of {row} {
    lassign $row pmos length nmos mim
    return [dict create pmos_units $pmos pmos_l $length nmos_units $nmos mim_units $mim]
}

proc tandem::chain::read_sweep {path} {
    variable sweep_fields
    set keyed [dict create]
    foreach row [tandem::table::read $path $sweep_fields 0 "chain table"] {
        dict lappend keyed [lrange $row 0 3] [lrange $row 4 end-1]
    }
    set candidates {}
    dict for {key rows} $keyed {
        lappend candidates [list [sizes_of $key] $rows]
    }
    return $candidates
}

# The rows of the node or current table, each checked to be of SIZES.
proc tandem::chain::read_chosen {path fields label sizes} {
    set rows {}
    foreach row [tandem::table::read $path $fields 1 $label] {
        set found [sizes_of [lrange $row 1 4]]
        foreach field [dict keys $sizes] {
            if {[dict get $found $field] != [dict get $sizes $field]} {
                tandem::fail "[tandem::shown $path]:[lindex $row end]: $field [dict get $found $field]\
                              is not the chosen chain's [dict get $sizes $field]"
            }
        }
        lappend rows [lrange $row 0 end-1]
    }
    return $rows
}

# ---------------------------------------------------------------- step
# The study table is DATA's and the limiter RECORD's, the committed ones
# by default.
proc tandem::chain::main {design build jobs command {data ""} {record ""}} {
    variable sweep_fields
    variable node_fields
    variable current_fields
    variable counts
    variable fields
    set name [dict get $design name]
    if {$data eq ""} {
        set data [file join $tandem::root designs $name]
    }
    tandem::needs chain [file join $data study.tsv] study
    set study [tandem::study::read_table [file join $data study.tsv]]
    set optimum [dict create]
    foreach corner [dict keys [dict get $design corners]] {
        dict set optimum $corner [tandem::study::optimum $study $corner]
    }
    set folder [file join $build chain $name]

    # sweep at tt
    set limiter [tandem::record::stack $design $record]
    set rows {}
    foreach candidate [sweep $design $build $jobs $optimum $limiter] {
        lassign $candidate sizes points
        foreach point $points {
            lappend rows [concat [dict values $sizes] [lrange $point 0 5]]
        }
    }
    set notes {
        "Every candidate at tt with the study's tt optimum. PCE is the delivered"
        "form. pmos_l is in um, and iterations and timepoints are each point's."
    }
    if {$limiter ne ""} {
        lappend notes "The output carries the record's limiter,\
                       [lindex $limiter 0] levels of [lindex $limiter 1] lim_stage_p units."
    }
    tandem::table::write [file join $folder chain.tsv] "chain sweep of $name" $command \
        $notes $sweep_fields [lsort -dictionary $rows] 0 $counts
    set choice [pick [read_sweep [file join $folder chain.tsv]]]
    set sizes [dict get [dict get $choice chosen] sizes]
    puts stderr "chain: [tandem::shown [file join $folder chain.tsv]]"

    # the chosen chain at every corner
    set rows {}
    dict for {corner points} [nodes $design $build $jobs $optimum $sizes] {
        set compensation [list [dict get $optimum $corner vcomp] [dict get $optimum $corner vcomp1]]
        foreach point $points {
            lassign $point level vout pce amplitude iterations timepoints means
            lappend rows [concat [list $corner] [dict values $sizes] $compensation [list $level] \
                              $means [list $pce $amplitude $iterations $timepoints]]
        }
    }
    tandem::table::write [file join $folder nodes.tsv] "node voltages of the chosen chain" \
        $command {"The DC average of every chain node over the last period, in V, with"
                  "each corner's study optimum. PCE is the delivered form."} \
        $node_fields $rows 1 $counts

    set rows {}
    dict for {corner values} [currents $design $build $jobs $optimum $sizes] {
        lappend rows [concat [list $corner] [dict values $sizes] \
                          [list [dict get $optimum $corner vcomp] [dict get $optimum $corner vcomp1]] \
                          [dict values $values]]
    }
    tandem::table::write [file join $folder currents.tsv] "device currents of the chosen chain" \
        $command {"Forward current at 50 and 100 mV and blocking current at 1 V, in A, of"
                  "each chosen device group with its gate at its corner's compensation."} \
        $current_fields $rows 1 $counts
    puts stderr "chain: [tandem::shown $folder]/nodes.tsv, currents.tsv"

    set runner [dict get $choice runner]
    puts "chain = [describe $sizes]"
    puts "chain.area_um2 = [tandem::sig4 [dict get $choice chosen area]]"
    puts "best = [describe [dict get $choice best sizes]]"
    if {$runner ne ""} {
        puts "runner_up = [describe [dict get $runner sizes]]: [dict get $choice reason]"
    }
}

# ---------------------------------------------------------------- plot
# PCE of the chosen chain against input power at every corner.
proc tandem::chain::plot {design data output} {
    set curves {}
    foreach corner [dict keys [dict get $design corners]] {
        lappend curves "'$data' using (strcol(1) eq '$corner' ? \$8 : 1/0):17 with linespoints title '$corner'"
    }
    return [join [list \
        "set terminal svg size 720,480 font 'Helvetica,12'" \
        "set output '$output'" \
        "set datafile separator '\\t'" \
        "set title 'Chosen chain, PCE (delivered form) against input power' noenhanced" \
        "set xlabel 'input power (dBm)'" \
        "set ylabel 'PCE (%)'" \
        "set key outside right noenhanced" \
        "set grid" \
        "set yrange \[0:*\]" \
        "plot [join $curves {, }]"] \n]\n
}

# ---------------------------------------------------------------- sensitivity
# The input power at which the output first reaches LEVEL volts, from PAIRS
# of {pin_dbm vout} in either order, interpolated in dB. An output already
# at the level on the lowest power is that power, flagged as the end.
proc tandem::chain::sensitivity {pairs {level 1.0}} {
    set points [lsort -real -index 0 $pairs]
    if {[llength $points] < 2} {
        tandem::fail "chain: [llength $points] points, at least 2 needed for a sensitivity"
    }
    if {[lindex $points 0 1] >= $level} {
        return [list [lindex $points 0 0] 1]
    }
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] x0 y0
        lassign [lindex $points $k] x1 y1
        if {$y1 >= $level} {
            return [list [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}] 0]
        }
    }
    tandem::fail "chain: the output never reaches $level V on the grid"
}

# ---------------------------------------------------------------- circuit
# The chain as a flat text of its cells and its top instance, for the
# stress measurement, which reads devices by model name.
proc tandem::chain::circuit {sizes {limiter ""}} {
    set root $tandem::root
    set stage [cell [dict get $sizes pmos_l]]
    set parts {}
    foreach name {rect_stage_n mim_unit} {
        lappend parts [tandem::read_file [file join $root cells $name.spice]]
    }
    if {[file exists [file join $root cells $stage.spice]]} {
        lappend parts [tandem::read_file [file join $root cells $stage.spice]]
    } else {
        lappend parts [stage_schematic [dict get $sizes pmos_l]]
    }
    lappend parts [netlist $sizes] \
        "Xchain rf out 0 n1 n2 n3 n4 n5 n6 n7 g1 g2 g3 g4 g5 g6 chain"
    if {$limiter ne ""} {
        lappend parts [tandem::read_file [file join $root cells lim_stage_p.spice]] \
            [tandem::limiter::netlist {*}$limiter] "Xlim out 0 limiter"
    }
    return [join $parts \n]\n
}
