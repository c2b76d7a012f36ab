# ============================================================================
# match.tcl   L-section input match and its match file
# ============================================================================

namespace eval tandem::match {
    variable load_fields {power_dbm rp_ohm cp_f shunt_h series_f timepoints}
    variable positive    {rp_ohm cp_f shunt_h series_f timepoints}
    variable scales      {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc tandem::match::omega {band} {
    return [expr {2.0 * acos(-1.0) * $band}]
}

# ---------------------------------------------------------------- L-section
# A shunt inductor at the rectifier and a series capacitor at the source.
# The inductor only adds negative susceptance, so the section is realisable
# for any Cp once Rp is above R0. A section with a shunt capacitor instead
# would need that part to become an inductor once B is past G Q. The series
# capacitor also blocks DC from the antenna.
proc tandem::match::lsection {G B band R0} {
    foreach {name value} [list G $G B $B band $band R0 $R0] {
        if {![tandem::number $value]} {
            tandem::fail "match: $name '$value' is not a number"
        }
    }
    if {$band <= 0} {
        tandem::fail "match: the band $band Hz is not above zero"
    }
    if {$R0 <= 0} {
        tandem::fail "match: the source $R0 ohm is not above zero"
    }
    if {$G <= 0} {
        tandem::fail "match: the input conductance $G S is not above zero"
    }
    set Rp [expr {1.0 / $G}]
    if {$Rp <= $R0} {
        tandem::fail "match: Rp [tandem::sig4 $Rp] ohm is not above the\
                      [tandem::sig4 $R0] ohm source, so no L-section steps it down"
    }
    set omega [omega $band]

    # shunt inductor
    set Q [expr {sqrt($Rp / $R0 - 1.0)}]
    set total [expr {-sqrt($G / $R0 - $G * $G)}]
    set shunt [expr {$total - $B}]
    if {$shunt >= 0} {
        tandem::fail "match: the input susceptance $B S is at or below [tandem::sig4 $total] S,\
                      so no shunt inductor matches it"
    }
    set L [expr {-1.0 / ($omega * $shunt)}]

    # series capacitor
    set X [expr {-$total / ($G * $G + $total * $total)}]
    set C [expr {1.0 / ($omega * $X)}]

    return [dict create shunt_h $L series_f $C rp_ohm $Rp cp_f [expr {$B / $omega}] q $Q]
}

# The impedance into the series capacitor, as {R X} in ohm.
proc tandem::match::input_impedance {match band} {
    foreach key {rp_ohm cp_f shunt_h series_f} {
        if {![dict exists $match $key] || ![tandem::number [dict get $match $key]]} {
            tandem::fail "match: the match has no number $key"
        }
    }
    set omega [omega $band]
    dict with match {}
    set real [expr {1.0 / $rp_ohm}]
    set imaginary [expr {$omega * $cp_f - 1.0 / ($omega * $shunt_h)}]
    set squared [expr {$real * $real + $imaginary * $imaginary}]
    set R [expr {$real / $squared}]
    set X [expr {-$imaginary / $squared - 1.0 / ($omega * $series_f)}]
    return [list $R $X]
}

# ---------------------------------------------------------------- SPICE values
proc tandem::match::ohms {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?$} \
              $text -> mantissa scale]} {
        tandem::fail "match: load '$text' is not a SPICE value"
    }
    # scan reads 010 as ten, where expr would take it as octal
    scan $mantissa %g value
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    if {$value <= 0} {
        tandem::fail "match: load '$text' is not above zero"
    }
    return $value
}

# ---------------------------------------------------------------- match file
# The band and source are inputs and are written in full, so that the band
# check of for_load holds to 1 ppm. The parts are results and take four digits.
proc tandem::match::text {name band source_ohm loads generator} {
    variable load_fields
    set lines [list "# [string repeat = 76]" "# match.tcl   input match of $name" \
        "# [string repeat = 76]" \
        "# Written by $generator." \
        "# Read as data. An L-section of a series capacitor at the source and a" \
        "# shunt inductor at the rectifier, per load. Power in dBm, Rp in ohm," \
        "# Cp and the series capacitor in F, the shunt inductor in H. Timepoints" \
        "# count those of the run that gave Rp and Cp." \
        "" \
        [format "%-12s %s" band_hz [format %.10g $band]] \
        [format "%-12s %s" source_ohm [format %.10g $source_ohm]] \
        ""]
    foreach pair $loads {
        lassign $pair load values
        ohms $load
        set line [format "load %-6s" $load]
        foreach field $load_fields {
            if {![dict exists $values $field]} {
                tandem::fail "match: load $load has no $field"
            }
            append line [format "  %s %-9s" $field [tandem::sig4 [dict get $values $field]]]
        }
        lappend lines [string trimright $line]
    }
    return [join $lines \n]\n
}

proc tandem::match::parse {path} {
    variable load_fields
    variable positive
    set shown [tandem::shown $path]
    if {![file isfile $path] || ![file readable $path]} {
        tandem::fail "$shown: cannot read the match file"
    }
    set match [dict create path $shown loads [dict create]]

    set number 0
    foreach line [split [tandem::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            tandem::fail "$shown:$number: the line is not a list of words"
        }
        set key [lindex $line 0]
        set words [lrange $line 1 end]
        set where "$shown:$number: key $key"
        switch -- $key {
            band_hz - source_ohm {
                if {[dict exists $match $key]} {
                    tandem::fail "$where: given twice"
                }
                if {[llength $words] != 1} {
                    tandem::fail "$where: needs one value"
                }
                set value [lindex $words 0]
                if {![tandem::number $value]} {
                    tandem::fail "$where: $value is not a number"
                }
                if {$value <= 0} {
                    tandem::fail "$where: $value is not above zero"
                }
                dict set match $key $value
            }
            load {
                set load [lindex $words 0]
                if {[catch {ohms $load}]} {
                    tandem::fail "$where: '$load' is not a SPICE value"
                }
                set where "$where $load"
                if {[dict exists $match loads $load]} {
                    tandem::fail "$where: given twice"
                }
                dict set match loads $load [load_fields $where [lrange $words 1 end]]
            }
            default {
                tandem::fail "$shown:$number: unknown key $key"
            }
        }
    }

    # missing keys
    foreach key {band_hz source_ohm} {
        if {![dict exists $match $key]} {
            tandem::fail "$shown: key $key is missing"
        }
    }
    if {[dict size [dict get $match loads]] == 0} {
        tandem::fail "$shown: key load is missing"
    }
    return $match
}

proc tandem::match::load_fields {where words} {
    variable load_fields
    variable positive
    if {[llength $words] % 2} {
        tandem::fail "$where: fields come in pairs ([join $load_fields {, }])"
    }
    set result [dict create]
    foreach {field value} $words {
        if {$field ni $load_fields} {
            tandem::fail "$where: unknown field $field"
        }
        if {[dict exists $result $field]} {
            tandem::fail "$where: field $field is given twice"
        }
        if {![tandem::number $value]} {
            tandem::fail "$where $field: $value is not a number"
        }
        if {$field in $positive && $value <= 0} {
            tandem::fail "$where $field: $value is not above zero"
        }
        dict set result $field $value
    }
    foreach field $load_fields {
        if {![dict exists $result $field]} {
            tandem::fail "$where: field $field is missing"
        }
    }
    return $result
}

# The parts for LOAD, which is found by its value, so 1meg and 1e6 are one load.
proc tandem::match::for_load {match load band} {
    if {![tandem::number $band] || $band <= 0} {
        tandem::fail "match: the band '$band' is not a frequency above zero"
    }
    set shown [dict get $match path]
    set loads [dict get $match loads]
    set wanted [ohms $load]
    set found ""
    foreach name [dict keys $loads] {
        if {abs([ohms $name] / $wanted - 1.0) < 1e-9} {
            set found $name
            break
        }
    }
    if {$found eq ""} {
        tandem::fail "$shown: no load $load ([join [dict keys $loads] {, }])"
    }
    set held [dict get $match band_hz]
    if {abs($held / $band - 1.0) > 1e-6} {
        tandem::fail "$shown: key band_hz: the match is for $held Hz, not the band $band Hz"
    }
    set source [dict get $match source_ohm]
    if {$source != 50} {
        tandem::fail "$shown: key source_ohm: the match is for a $source ohm source,\
                      but the specification's PCE is for a 50 ohm source"
    }
    return [dict get $loads $found]
}

# ---------------------------------------------------------------- step
# The design's own load is judged at every corner and the stretch loads of
# the specification at tt only, as the rows are. Each load's match power is
# chosen among the candidates for the largest least row margin.
namespace eval tandem::match {
    variable candidates {-21 -18 -15}
    variable stretch    {500k 300k}
    variable part_fields {load power_dbm g_s b_s rp_ohm cp_f shunt_h series_f timepoints iterations}
    variable row_fields {load power_dbm corner form peak_pct peak_dbm range15_db low_dbm high_dbm
                         sensitivity_dbm margin points timepoints}
    variable limits     signoff/rectifier.limits.toml
}

# A load in ohms as the specification names it: 1meg, 500k.
proc tandem::match::spice_value {ohms} {
    foreach {suffix scale} {meg 1e6 k 1e3} {
        if {$ohms >= $scale} {
            return [format %g%s [expr {$ohms / $scale}] $suffix]
        }
    }
    return [format %g $ohms]
}

# Every load with the corners it is judged at.
proc tandem::match::loads {design} {
    variable stretch
    set loads [list [spice_value [dict get $design rload_ohm]] [dict keys [dict get $design corners]]]
    foreach load $stretch {
        lappend loads $load tt
    }
    return $loads
}

# What a rectifier point needs at CORNER outside signoff: the kit header
# with the temperature, and the leaf cells with the netlist of the build.
proc tandem::match::circuit {design build corner} {
    set root $tandem::root
    set name [dict get $design name]
    set netlist [file join $build netlist rectifier.spice]
    if {![file isfile $netlist]} {
        tandem::fail "match: [tandem::shown $netlist] is missing, run tandem-sizer netlist first"
    }
    set folder [file join $build match $name circuit]
    set settings [dict get $design corners $corner]
    set header [file join $folder $corner.spice]
    tandem::write_file $header "[tandem::ngspice::header [dict get $design library] $settings]\n.temp [dict get $settings temp]\n"
    set cells [file join $folder cells.spice]
    set parts {}
    foreach path [lsort [glob -directory [file join $root cells] *.spice]] {
        lappend parts [tandem::read_file $path]
    }
    lappend parts [tandem::read_file $netlist]
    tandem::write_file $cells [join $parts \n]
    return [list $header $cells]
}

# The context of the step: the design, the record of the build, the fit at
# every corner and each corner's circuit files.
proc tandem::match::context {design build jobs} {
    set name [dict get $design name]
    set record [tandem::record::parse [file join $build record $name.tcl]]
    if {![dict exists $record divider]} {
        tandem::fail "match: the record of the build has no divider lines"
    }
    set corners [dict keys [dict get $design corners]]
    set fitted [tandem::fit::devices $design $corners $build $jobs]
    set circuits [dict create]
    foreach corner $corners {
        dict set circuits $corner [circuit $design $build $corner]
    }
    return [dict create design $design build $build record $record fitted $fitted circuits $circuits]
}

proc tandem::match::setup {context corner drive load} {
    dict with context {}
    lassign [dict get $circuits $corner] header cells
    tandem::rectifier::setup $design $record $corner $header $cells $fitted $drive [ohms $load]
}

# ---------------------------------------------------------------- one point
# The L-section of LOAD from one tt point at LEVEL under an ideal drive,
# with the point's admittance, timepoints and iterations. With DATA, the
# design's folder, the point starts from its committed state where one
# exists (tandem::states::first), else cold from the record.
proc tandem::match::part {context load level {data ""}} {
    set setup [setup $context tt [tandem::rectifier::ideal] $load]
    set folder [file join [dict get $context build] runs match part_${load}_$level]
    set start [tandem::rectifier::start $setup $level]
    set jacobian ""
    if {$data ne ""} {
        lassign [tandem::states::first $setup $data $folder $load $level] start jacobian bridge notes
        foreach note $notes {
            puts stderr "match: note: $note"
        }
    }
    set id [tandem::rectifier::launch $setup $folder]
    try {
        set point [tandem::rectifier::point $setup $id [tandem::power::watts $level] $start $jacobian]
    } finally {
        tandem::spice::stop $id
    }
    lassign [dict get $point admittance] g b
    set band [dict get $context design band_hz]
    set section [lsection $g $b $band $tandem::power::source_ohm]
    return [list $load $level $g $b [dict get $section rp_ohm] [dict get $section cp_f] \
                [dict get $section shunt_h] [dict get $section series_f] \
                [dict get $point timepoints] [dict get $point iterations]]
}

# A part row as the match of tandem::rectifier::source.
proc tandem::match::from_part {row} {
    variable part_fields
    set match [dict create source_ohm $tandem::power::source_ohm]
    foreach field $part_fields value $row {
        dict set match $field $value
    }
    return $match
}

# ---------------------------------------------------------------- margins
# The least margin of a corner in the units of each row: peak PCE above its
# limit in points, the window above its limit in dB, and the sensitivity
# level below the row's input power in dB.
proc tandem::match::margin {limits peak window sensitivity} {
    set peak_limit [lindex [tandem::limits::bound $limits peak_pce] 1]
    set window_limit [lindex [tandem::limits::bound $limits pce15_range] 1]
    set level [dict get $limits sensitivity_1v at pin_dbm]
    return [expr {min($peak - $peak_limit, $window - $window_limit, $level - $sensitivity)}]
}

# One pce sweep of LOAD at CORNER through MATCH, or under the ideal drive
# when MATCH is empty, as a row of the row table.
proc tandem::match::sweep_row {context limits load power corner match} {
    if {$match eq ""} {
        set drive [tandem::rectifier::ideal]
        set form delivered
    } else {
        set drive [tandem::rectifier::source $match]
        set form available
    }
    set setup [setup $context $corner $drive $load]
    set folder [file join [dict get $context build] runs match ${form}_${load}_${power}_$corner]
    # a sweep that does not converge is a row of its own, which no choice takes
    if {[catch {tandem::pce::sweep $setup $folder} rows options]} {
        if {[dict get $options -errorcode] ne "TANDEM"} {
            return -options $options $rows
        }
        puts stderr "match: $form $load $power $corner: $rows"
        return [list $load $power $corner $form none none none none none none none 0 0]
    }
    lassign [tandem::pce::curves $rows] pce outputs timepoints
    set figures [tandem::pce::figures $pce]
    set sensitivity [lindex [tandem::pce::sensitivity $outputs] 0]
    set margin [margin $limits [dict get $figures peak_pct] [dict get $figures range15_db] $sensitivity]
    return [list $load $power $corner $form [dict get $figures peak_pct] [dict get $figures peak_dbm] \
                [dict get $figures range15_db] [dict get $figures low_dbm] [dict get $figures high_dbm] \
                $sensitivity $margin [llength $rows] $timepoints]
}

# ---------------------------------------------------------------- child
# One sweep row in a tandem-sizer process of its own, in a build folder of
# its own that holds a copy of the record and netlist of BUILD. SPEC is
# {load power corner match}, the match empty for the delivered form.
proc tandem::match::child {design build spec} {
    lassign $spec load power corner match
    set name [dict get $design name]
    set form [expr {$match eq "" ? "delivered" : "available"}]
    set folder [file join $build match $name rows ${form}_${load}_${power}_$corner]
    file delete -force $folder
    file mkdir [file join $folder record] [file join $folder netlist]
    file copy [file join $build record $name.tcl] [file join $folder record $name.tcl]
    file copy [file join $build netlist rectifier.spice] [file join $folder netlist rectifier.spice]
    tandem::write_file [file join $folder row.tcl] "[list $spec]\n"

    set command [list [info nameofexecutable] [file join $tandem::root bin tandem-sizer] match \
                     --row [file join $folder row.tcl] --design [dict get $design path] --build $folder]
    if {[catch {open |[concat $command [list </dev/null 2> [file join $folder row.log]]] r} channel]} {
        tandem::fail "match: the sweep process did not start: $channel"
    }
    set output [tandem::spice::drain $channel]
    if {[catch {close $channel}]} {
        tandem::fail "match: the sweep process of $form $load $power $corner failed\
                      ([tandem::shown [file join $folder row.log]])"
    }
    foreach line [split $output \n] {
        if {[regexp {^row: (.*)$} $line -> row]} {
            return $row
        }
    }
    tandem::fail "match: the sweep process of $form $load $power $corner printed no row"
}

# The child's side: the row of the spec in PATH, printed on one line.
proc tandem::match::row_main {design build path} {
    variable limits
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "match: $shown: cannot read the sweep row"
    }
    set text [tandem::read_file $path]
    if {![string is list $text] || [llength $text] != 1 || ![string is list [lindex $text 0]]
        || [llength [lindex $text 0]] != 4} {
        tandem::fail "match: $shown: not one row of load, power, corner and match"
    }
    lassign [lindex $text 0] load power corner match
    if {![tandem::number $power] || ![dict exists $design corners $corner]
        || ([llength $match] % 2)} {
        tandem::fail "match: $shown: not one row of load, power, corner and match"
    }
    set context [context $design $build 1]
    set limit_rows [tandem::limits::rows [file join $tandem::root $limits]]
    puts "row: [sweep_row $context $limit_rows $load $power $corner $match]"
}

# ---------------------------------------------------------------- choice
# The power of each load with the largest least margin over its corners,
# from the available-form rows, as a dict by load.
proc tandem::match::choose {rows} {
    set least [dict create]
    foreach row $rows {
        lassign $row load power corner form
        if {$form ne "available"} {
            continue
        }
        set margin [lindex $row 10]
        if {$margin eq "none"} {
            dict set least $load $power none
        } elseif {![tandem::number $margin]} {
            tandem::fail "match: the margin '$margin' of $load at $power dBm is not a number"
        } elseif {![dict exists $least $load $power]} {
            dict set least $load $power $margin
        } elseif {[dict get $least $load $power] ne "none" && $margin < [dict get $least $load $power]} {
            dict set least $load $power $margin
        }
    }
    if {[dict size $least] == 0} {
        tandem::fail "match: no available-form rows to choose from"
    }
    set chosen [dict create]
    dict for {load powers} $least {
        set best ""
        foreach power [lsort -real [dict keys $powers]] {
            set margin [dict get $powers $power]
            if {$margin eq "none"} {
                continue
            }
            if {$best eq "" || $margin > [lindex $best 1]} {
                set best [list $power $margin]
            }
        }
        if {$best eq ""} {
            tandem::fail "match: no candidate of load $load converged at every corner"
        }
        dict set chosen $load $best
    }
    return $chosen
}

# ---------------------------------------------------------------- sweep
# Every candidate power of every load: its tt L-section, then the pce
# sweep through it at the load's corners, and each load's delivered form at
# the same corners, each sweep in a process of its own. Written as two
# tables under the build folder.
proc tandem::match::sweep {design build jobs command} {
    variable candidates
    variable part_fields
    variable row_fields
    set context [context $design $build $jobs]
    set name [dict get $design name]
    set loads [loads $design]

    set jobs_list {}
    foreach {load corners} $loads {
        foreach power $candidates {
            lappend jobs_list [list "part $load $power" [list tandem::match::part $context $load $power]]
        }
    }
    set parts [dict values [tandem::spice::pool $jobs_list $jobs point]]
    set parts [lsort -index 0 [lsort -real -index 1 $parts]]

    # The sweeps run as processes of their own, ss_cold first because its
    # sweeps are the longest: in one Tcl process the element model of eight
    # sweeps kept that process busy while the ngspice processes waited.
    set specs {}
    foreach part $parts {
        lassign $part load power
        foreach corner [dict get $loads $load] {
            lappend specs [list "available $load $power $corner" [list $load $power $corner [from_part $part]]]
        }
    }
    foreach {load corners} $loads {
        foreach corner $corners {
            lappend specs [list "delivered $load $corner" [list $load 0 $corner ""]]
        }
    }
    set jobs_list {}
    foreach corner {ss_cold ff_hot tt} {
        foreach spec $specs {
            if {[lindex $spec 1 2] eq $corner} {
                lappend jobs_list [list [lindex $spec 0] \
                                       [list tandem::match::child $design $build [lindex $spec 1]]]
            }
        }
    }
    set rows [dict values [tandem::spice::pool $jobs_list $jobs sweep]]
    set rows [lsort -index 0 [lsort -index 2 [lsort -real -index 1 [lsort -index 3 $rows]]]]

    set folder [file join $build match $name]
    tandem::table::write [file join $folder parts.tsv] "L-section of every candidate match power" \
        $command [list "One tt point under an ideal drive taking the power, G and B of its fundamental" \
                      "at rf, and the L-section of a shunt inductor and a series capacitor to 50 ohm."] \
        $part_fields $parts 1 {timepoints iterations}
    tandem::table::write [file join $folder rows.tsv] "rows of every candidate match power" \
        $command [list "The pce sweep through each candidate's L-section (available form) and under" \
                      "an ideal drive (delivered form, power 0). Margin in points, dB or dB by row;" \
                      "none where the sweep did not converge, and no choice takes that power."] \
        $row_fields $rows 4 {points timepoints}
    dict for {load choice} [choose $rows] {
        puts "match: load $load at [lindex $choice 0] dBm, least margin [tandem::sig4 [lindex $choice 1]]"
    }
}

# ---------------------------------------------------------------- rebuild
# The match file from one tt point of each load at the power the committed
# row table chose, and the record of the build with its match lines.
proc tandem::match::main {design build data jobs command} {
    variable row_fields
    set name [dict get $design name]
    set rows [lmap row [tandem::table::read [file join $data match_rows.tsv] $row_fields 4 \
                            "match row table" {peak_pct peak_dbm range15_db low_dbm high_dbm
                                sensitivity_dbm margin}] {lrange $row 0 end-1}]
    set chosen [choose $rows]
    set context [context $design $build $jobs]
    set jobs_list {}
    foreach {load corners} [loads $design] {
        if {![dict exists $chosen $load]} {
            tandem::fail "match: the row table has no candidate of load $load"
        }
        set power [lindex [dict get $chosen $load] 0]
        lappend jobs_list [list "part $load $power" [list tandem::match::part $context $load $power $data]]
    }
    set results [tandem::spice::pool $jobs_list $jobs point]
    set loads {}
    foreach {load corners} [loads $design] {
        set power [lindex [dict get $chosen $load] 0]
        set match [from_part [dict get $results "part $load $power"]]
        lappend loads [list $load $match]
    }
    set path [file join $build match $name.tcl]
    tandem::write_file $path [text $name [dict get $design band_hz] $tandem::power::source_ohm $loads $command]
    puts stderr "match: [tandem::shown $path]"
    tandem::record::replace [file join $build record $name.tcl] match \
        [lmap pair $loads {
            lassign $pair load match
            format "match %-6s %s" $load [join [lmap field {power_dbm rp_ohm cp_f shunt_h series_f} {
                list $field [tandem::sig4 [dict get $match $field]]}]]
        }]
    foreach pair $loads {
        lassign $pair load match
        foreach field {power_dbm shunt_h series_f} {
            puts "$load.$field = [tandem::sig4 [dict get $match $field]]"
        }
    }
}
