# ============================================================================
# match.tcl   L-section input match and its match file
# ============================================================================

namespace eval tandem::match {
    variable load_fields {view candidate corner power_dbm rp_ohm cp_f shunt_h series_f timepoints}
    variable words       {view candidate corner}
    variable views       {schematic extracted}
    variable positive    {rp_ohm shunt_h series_f}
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
        "# shunt inductor at the rectifier, per load: the candidate of the match" \
        "# sweep's tables with the largest least row margin over the load's" \
        "# corners. Corner and power name the rectifier's admittance that the" \
        "# parts were rebuilt from, or corner grid and power none a point of the" \
        "# grid, whose Rp and Cp are those its parts match exactly. View names" \
        "# the netlist the admittances came from: schematic, the netlist of the" \
        "# record, or extracted, the layout's as signoff extracts it. Power in" \
        "# dBm, Rp in ohm, Cp and the series capacitor in F, the shunt inductor" \
        "# in H. Timepoints count those of the run that gave Rp and Cp." \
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
            set value [dict get $values $field]
            if {[tandem::number $value] && $field ne "timepoints"} {
                set value [tandem::sig4 $value]
            }
            append line [format "  %s %-9s" $field $value]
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
                set fields [load_fields $where [lrange $words 1 end]]
                set view [dict get $fields view]
                if {[dict exists $match loads $view $load]} {
                    tandem::fail "$where: given twice in view $view"
                }
                dict set match loads $view $load $fields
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

# A grid point has no power: its corner is grid and its power none.
proc tandem::match::load_fields {where given} {
    variable load_fields
    variable positive
    variable words
    variable views
    if {[llength $given] % 2} {
        tandem::fail "$where: fields come in pairs ([join $load_fields {, }])"
    }
    set result [dict create]
    foreach {field value} $given {
        if {$field ni $load_fields} {
            tandem::fail "$where: unknown field $field"
        }
        if {[dict exists $result $field]} {
            tandem::fail "$where: field $field is given twice"
        }
        dict set result $field $value
    }
    foreach field $load_fields {
        if {![dict exists $result $field]} {
            tandem::fail "$where: field $field is missing"
        }
    }
    dict for {field value} $result {
        if {$field eq "view" && $value ni $views} {
            tandem::fail "$where view: '$value' is not one of [join $views {, }]"
        }
        if {$field in $words} {
            if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
                tandem::fail "$where $field: '$value' is not a name"
            }
            continue
        }
        if {$field eq "power_dbm" && [dict get $result corner] eq "grid"} {
            if {$value ne "none"} {
                tandem::fail "$where power_dbm: a grid point has power none, not $value"
            }
            continue
        }
        if {![tandem::number $value]} {
            tandem::fail "$where $field: $value is not a number"
        }
        if {$field in $positive && $value <= 0} {
            tandem::fail "$where $field: $value is not above zero"
        }
        if {$field eq "timepoints" && (![string is integer -strict $value] || $value < 0)} {
            tandem::fail "$where timepoints: $value is not a count"
        }
    }
    return $result
}

# The match of LOAD in VIEW of MATCH checked against DESIGN: its corner is
# one of the design's corners or grid.
proc tandem::match::corner_of {match view load design} {
    set parts [for_load $match $view $load [dict get $design band_hz]]
    set corner [dict get $parts corner]
    set corners [dict keys [dict get $design corners]]
    if {$corner ne "grid" && $corner ni $corners} {
        tandem::fail "[dict get $match path]: load $load in view $view: corner $corner is not a corner of the design\
                      ([join $corners {, }]) nor grid"
    }
    return $parts
}

# The parts for LOAD in VIEW, the load found by its value, so 1meg and 1e6
# are one load.
proc tandem::match::for_load {match view load band} {
    if {![tandem::number $band] || $band <= 0} {
        tandem::fail "match: the band '$band' is not a frequency above zero"
    }
    set shown [dict get $match path]
    if {![dict exists $match loads $view]} {
        tandem::fail "$shown: no load in view $view ([join [dict keys [dict get $match loads]] {, }] only)"
    }
    set loads [dict get $match loads $view]
    set wanted [ohms $load]
    set found ""
    foreach name [dict keys $loads] {
        if {abs([ohms $name] / $wanted - 1.0) < 1e-9} {
            set found $name
            break
        }
    }
    if {$found eq ""} {
        tandem::fail "$shown: no load $load in view $view ([join [dict keys $loads] {, }])"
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
# the specification at tt only, as the rows are. The parts are off chip
# and fixed over every corner, so each load's match is chosen over its
# corners (section 3.5 of the plan, design review W1 and W2): the
# candidates are the L-sections of every corner's admittance at each of
# POWERS and grids of shunt and series values spanning them, a coarse one
# of COARSE values a side over the Rp and Cp of those admittances and fine
# ones of FINE values a side around the best screened point
# (tandem::match::candidates). Every candidate is screened from the
# delivered-form sweeps; the best CONFIRMED of them, no two within APART of
# each other in both parts, are swept through the source at every corner,
# and the confirmed candidate with the largest least row margin is kept.
namespace eval tandem::match {
    variable powers     {-24 -21 -18 -15}
    variable coarse     13
    variable fine       9
    variable confirmed  3
    variable apart      0.05
    variable stretch    {500k 300k}
    variable point_fields {load candidate corner form level_dbm vout pce_pct pin_w g_s b_s reflected_pct
                           timepoints iterations}
    variable row_fields {load candidate corner form peak_pct peak_dbm range15_db low_dbm high_dbm
                         sensitivity_dbm margin points timepoints spared}
    variable candidate_fields {load candidate corner power_dbm rp_ohm cp_f shunt_h series_f}
    variable screen_fields {load candidate corner peak_pct peak_dbm range15_db low_dbm high_dbm
                            sensitivity_dbm margin least}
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
    set own [spice_value [dict get $design rload_ohm]]
    set loads [list $own [dict keys [dict get $design corners]]]
    # a stretch load that is the design's own is judged at its corners
    foreach load $stretch {
        if {$load ne $own} {
            lappend loads $load tt
        }
    }
    return $loads
}

# ---------------------------------------------------------------- views
proc tandem::match::check_view {view} {
    variable views
    if {$view ni $views} {
        tandem::fail "match: unknown view '$view' ([join $views {, }])"
    }
}

# FOLDER itself for the schematic, its subfolder named after another VIEW:
# where a view keeps its tables, states and runs.
proc tandem::match::view_folder {folder view} {
    check_view $view
    expr {$view eq "schematic" ? $folder : [file join $folder $view]}
}

# The rectifier's netlist of VIEW under BUILD: the record's, or the
# layout's as `signoff extract` writes it.
proc tandem::match::netlist_of {build view} {
    check_view $view
    file join $build [expr {$view eq "schematic" ? "netlist" : $view}] rectifier.spice
}

# The netlist of VIEW under BUILD, which must exist.
proc tandem::match::netlist_file {build view} {
    set netlist [netlist_of $build $view]
    if {![file isfile $netlist]} {
        tandem::fail "match: [tandem::shown $netlist] is missing, run\
                      [expr {$view eq "schematic" ? "tandem-sizer netlist" : "make layout and signoff extract"}] first"
    }
    return $netlist
}

# The folder of VIEW's committed tables and states under the design's
# folder DATA.
proc tandem::match::data_of {data view} {
    view_folder $data $view
}

# The view of the rectifier netlist in PATH: schematic where its rectifier
# subcircuit places the leaf cells, extracted where it holds the kit's
# devices only, as Magic writes it flat.
proc tandem::match::view_of {path} {
    set shown [tandem::shown $path]
    if {![file isfile $path] || ![file readable $path]} {
        tandem::fail "match: $shown: cannot read the netlist"
    }
    set inside 0
    set kinds {}
    foreach line [split [tandem::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "rectifier"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set cells [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        lappend kinds [expr {[string match sky130_fd_pr__* [lindex $cells end]] ? "extracted" : "schematic"}]
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        tandem::fail "match: $shown: [expr {[llength $kinds] ? "the rectifier places both leaf cells and kit devices" \
                                              : "no instance in a subcircuit rectifier"}], so its view is unknown"
    }
    return [lindex $kinds 0]
}

# What a rectifier point needs at CORNER outside signoff: the kit header
# with the temperature, and the leaf cells with the netlist of VIEW.
proc tandem::match::circuit {design build corner {view schematic}} {
    set root $tandem::root
    set name [dict get $design name]
    set netlist [netlist_file $build $view]
    set folder [file join [folder $design $build $view] circuit]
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
# every corner and each corner's circuit files with the netlist of VIEW.
proc tandem::match::context {design build jobs {view schematic}} {
    set name [dict get $design name]
    set record [tandem::record::parse [file join $build record $name.tcl]]
    if {![dict exists $record divider]} {
        tandem::fail "match: the record of the build has no divider lines"
    }
    set corners [dict keys [dict get $design corners]]
    set fitted [tandem::fit::devices $design $corners $build $jobs]
    set circuits [dict create]
    foreach corner $corners {
        dict set circuits $corner [circuit $design $build $corner $view]
    }
    return [dict create design $design build $build record $record fitted $fitted circuits $circuits \
                view $view]
}

proc tandem::match::setup {context corner drive load {form warped}} {
    dict with context {}
    lassign [dict get $circuits $corner] header cells
    tandem::rectifier::setup $design $record $corner $header $cells $fitted $drive [ohms $load] $form
}

# ---------------------------------------------------------------- reflection
# The percentage of the available power of an R0 source that an L-section
# of SHUNT inductor and SERIES capacitor sends back from a rectifier of
# admittance G B in S: the squared magnitude of the reflection coefficient
# of the impedance into the series capacitor. The parts are lossless, so
# the rest reaches the rectifier.
proc tandem::match::reflected {g b shunt series band R0} {
    foreach {name value} [list G $g B $b shunt $shunt series $series band $band R0 $R0] {
        if {![tandem::number $value]} {
            tandem::fail "match: $name '$value' is not a number"
        }
    }
    if {$g <= 0} {
        tandem::fail "match: the input conductance $g S is not above zero"
    }
    set omega [omega $band]
    lassign [input_impedance [dict create rp_ohm [expr {1.0 / $g}] cp_f [expr {$b / $omega}] \
                                  shunt_h $shunt series_f $series] $band] R X
    return [expr {100.0 * (($R - $R0) ** 2 + $X * $X) / (($R + $R0) ** 2 + $X * $X)}]
}

# The admittance that an L-section of SHUNT and SERIES matches exactly to
# R0, as {rp_ohm cp_f}: the series capacitor fixes Rp at R0 (1 + Xc^2/R0^2),
# and the shunt inductor then the susceptance. It inverts lsection.
proc tandem::match::matched {shunt series band R0} {
    foreach {name value} [list shunt $shunt series $series band $band R0 $R0] {
        if {![tandem::number $value] || $value <= 0} {
            tandem::fail "match: $name '$value' is not a number above zero"
        }
    }
    set omega [omega $band]
    set xc [expr {1.0 / ($omega * $series)}]
    set g [expr {1.0 / ($R0 * (1.0 + ($xc / $R0) ** 2))}]
    set b [expr {-$g * $xc / $R0 + 1.0 / ($omega * $shunt)}]
    return [list [expr {1.0 / $g}] [expr {$b / $omega}]]
}

# ---------------------------------------------------------------- screen
# The available form of a corner's delivered POINTS ({level vout pce g b}
# each, level the power the rectifier takes in dBm and pce over it)
# through the parts of CANDIDATE: every point is the same steady state
# driven through the L-section, so its available power is the power it
# takes over the share the L-section passes, and its PCE falls by that
# share. Returns {level vout pce reflected} rows sorted by level.
proc tandem::match::screen {points candidate band} {
    set rows {}
    foreach point $points {
        lassign $point level vout pce g b
        set lost [reflected $g $b [dict get $candidate shunt_h] [dict get $candidate series_f] \
                      $band $tandem::power::source_ohm]
        set passed [expr {1.0 - $lost / 100.0}]
        if {$passed <= 0} {
            tandem::fail "match: the candidate [dict get $candidate candidate] passes no power at $level dBm"
        }
        lappend rows [list [expr {$level - 10.0 * log10($passed)}] $vout [expr {$pce * $passed}] $lost]
    }
    return [lsort -real -index 0 $rows]
}

# The figures of sweep ROWS ({level vout pce ...}): peak, window and
# sensitivity, and the least margin of tandem::match::margin.
proc tandem::match::judged {limits rows} {
    set figures [tandem::pce::figures [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    set sensitivity [lindex [tandem::pce::sensitivity [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]] 0]
    dict set figures sensitivity_dbm $sensitivity
    dict set figures margin [margin $limits [dict get $figures peak_pct] [dict get $figures range15_db] \
                                 $sensitivity]
    return $figures
}

# The words of FIGURES in a table row, from peak_pct to margin, none for a
# figure that has no value.
proc tandem::match::figure_words {figures} {
    lmap field {peak_pct peak_dbm range15_db low_dbm high_dbm sensitivity_dbm margin} {
        set value [dict get $figures $field]
        expr {$value eq "" ? "none" : $value}
    }
}

# The candidate of LOAD named NAME among CANDIDATES, or empty.
proc tandem::match::named {candidates load name} {
    foreach candidate $candidates {
        if {[dict get $candidate load] eq $load && [dict get $candidate candidate] eq $name} {
            return $candidate
        }
    }
    return ""
}

# The exact L-sections of LOAD: every corner's admittance at each of POWERS
# in the delivered points (a dict by corner of {level vout pce g b} rows).
# A corner whose admittance no L-section matches (Rp at or below the
# source) drops that candidate with one line, and the others go on.
proc tandem::match::exact {load delivered band} {
    variable powers
    set candidates {}
    dict for {corner points} $delivered {
        foreach power $powers {
            set found ""
            foreach point $points {
                if {abs([lindex $point 0] - $power) < 1e-6} {
                    set found $point
                    break
                }
            }
            if {$found eq ""} {
                tandem::fail "match: the delivered sweep of $load at $corner has no point at $power dBm"
            }
            lassign $found - - - g b
            if {[catch {lsection $g $b $band $tandem::power::source_ohm} section options]} {
                if {[dict get $options -errorcode] ne "TANDEM"} {
                    return -options $options $section
                }
                puts stderr "match: candidate $load $corner$power left out: [regsub {^match: } $section {}]"
                continue
            }
            lappend candidates [dict create load $load candidate $corner$power corner $corner \
                                    power_dbm $power rp_ohm [dict get $section rp_ohm] \
                                    cp_f [dict get $section cp_f] shunt_h [dict get $section shunt_h] \
                                    series_f [dict get $section series_f]]
        }
    }
    if {![llength $candidates]} {
        tandem::fail "match: load $load has no L-section at any corner and power"
    }
    return $candidates
}

# A grid of COUNT values a side named PREFIX-I-J: the L-sections that match
# exactly an Rp from RP_LOW to RP_HIGH (index I) and a Cp from CP_LOW to
# CP_HIGH (index J), each side in equal ratios. A side whose ends are equal
# is one value. Each pair of parts of an L-section matches one admittance
# exactly (tandem::match::matched), so the grid is one of shunt and series
# values; it is laid out by that admittance because there the least margin
# over the corners changes smoothly, where over the parts themselves it
# runs along a narrow ridge of parts that match some admittance (section
# 12.10 of doc/sizer.md).
proc tandem::match::lattice {load prefix count rp_low rp_high cp_low cp_high band} {
    set sides {}
    foreach {low high} [list $rp_low $rp_high $cp_low $cp_high] {
        if {![tandem::number $low] || ![tandem::number $high] || $low <= 0 || $high < $low} {
            tandem::fail "match: the grid from '$low' to '$high' is not a range above zero"
        }
        if {$high == $low || $count < 2} {
            lappend sides [list $low]
            continue
        }
        set values {}
        for {set k 0} {$k < $count} {incr k} {
            lappend values [expr {$low * pow(double($high) / $low, double($k) / ($count - 1))}]
        }
        lappend sides $values
    }
    lassign $sides rps cps
    set omega [omega $band]
    set candidates {}
    set i 0
    foreach rp $rps {
        set j 0
        foreach cp $cps {
            set section [lsection [expr {1.0 / $rp}] [expr {$omega * $cp}] $band $tandem::power::source_ohm]
            lappend candidates [dict create load $load candidate [format %s-%02d-%02d $prefix $i $j] \
                                    corner grid power_dbm none rp_ohm $rp cp_f $cp \
                                    shunt_h [dict get $section shunt_h] series_f [dict get $section series_f]]
            incr j
        }
        incr i
    }
    return $candidates
}

# The screened margins of every candidate of LOAD at every corner of
# DELIVERED, as rows of the screen table, the least over the corners last.
proc tandem::match::screened {limits load candidates delivered band} {
    set rows {}
    foreach candidate $candidates {
        set corner_rows {}
        set least ""
        dict for {corner points} $delivered {
            set figures [judged $limits [screen $points $candidate $band]]
            set margin [dict get $figures margin]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
            lappend corner_rows [list $load [dict get $candidate candidate] $corner \
                                     {*}[figure_words $figures]]
        }
        foreach row $corner_rows {
            lappend rows [concat $row [list $least]]
        }
    }
    return $rows
}

# The least margin of each candidate in screen ROWS, as a dict.
proc tandem::match::leasts {rows} {
    set leasts [dict create]
    foreach row $rows {
        dict set leasts [lindex $row 1] [lindex $row end]
    }
    return $leasts
}

# The names of the best COUNT candidates by LEASTS (a dict of least margin
# by name), largest first and a name's order among equals, leaving out
# any candidate whose parts both lie within APART of a chosen one's.
proc tandem::match::pick {candidates leasts count apart} {
    set order [lsort -real -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 $leasts]]
    set parts [dict create]
    foreach candidate $candidates {
        dict set parts [dict get $candidate candidate] \
            [list [dict get $candidate shunt_h] [dict get $candidate series_f]]
    }
    set picked {}
    foreach {name least} $order {
        if {[llength $picked] >= $count} {
            break
        }
        if {![dict exists $parts $name]} {
            tandem::fail "match: the screened candidate $name has no parts"
        }
        lassign [dict get $parts $name] shunt series
        set near 0
        foreach other $picked {
            lassign [dict get $parts $other] other_shunt other_series
            if {abs($shunt / $other_shunt - 1.0) < $apart && abs($series / $other_series - 1.0) < $apart} {
                set near 1
                break
            }
        }
        if {!$near} {
            lappend picked $name
        }
    }
    return $picked
}

# Every candidate of LOAD and its screen rows from the delivered points:
# the exact L-sections, the coarse grid spanning the admittances they
# match, and the fine grids around the best screened point. Each fine grid
# of FINE values a side spans a step of the grid before it either side of
# the best point so far, and a fine grid whose best point lies on its edge
# is centred again on that point at the same step, up to WALKS times,
# before the next one refines it. There are LEVELS fine grids in all,
# besides the walks, each named fL.W-I-J by its level L and walk W.
namespace eval tandem::match {
    variable levels 3
    variable walks  4
}

proc tandem::match::candidates {limits load delivered band} {
    variable coarse
    variable fine
    variable levels
    variable walks
    set exact [exact $load $delivered $band]
    set rps [lmap candidate $exact {dict get $candidate rp_ohm}]
    set cps [lmap candidate $exact {dict get $candidate cp_f}]
    set rp_low [tcl::mathfunc::min {*}$rps]
    set rp_high [tcl::mathfunc::max {*}$rps]
    set cp_low [tcl::mathfunc::min {*}$cps]
    set cp_high [tcl::mathfunc::max {*}$cps]
    set grid [lattice $load grid $coarse $rp_low $rp_high $cp_low $cp_high $band]
    set all [concat $exact $grid]
    set rows [screened $limits $load $all $delivered $band]

    set rp_step [expr {$coarse > 1 ? pow(double($rp_high) / $rp_low, 1.0 / ($coarse - 1)) : 1.0}]
    set cp_step [expr {$coarse > 1 ? pow(double($cp_high) / $cp_low, 1.0 / ($coarse - 1)) : 1.0}]
    set centre [best $all $rows]
    for {set level 1} {$level <= $levels} {incr level} {
        for {set walk 0} {$walk < $walks} {incr walk} {
            set rp [dict get $centre rp_ohm]
            set cp [dict get $centre cp_f]
            set near [lattice $load f$level.$walk $fine [expr {$rp / $rp_step}] [expr {$rp * $rp_step}] \
                          [expr {$cp / $cp_step}] [expr {$cp * $cp_step}] $band]
            set all [concat $all $near]
            set rows [concat $rows [screened $limits $load $near $delivered $band]]
            set centre [best $all $rows]
            # on to the next level unless the best point lies on this grid's edge
            set name [dict get $centre candidate]
            if {![regexp "^f$level\\.$walk-(\\d+)-(\\d+)\$" $name -> i j]
                || ([scan $i %d] % ($fine - 1) != 0 && [scan $j %d] % ($fine - 1) != 0)} {
                break
            }
        }
        set rp_step [expr {$fine > 1 ? pow($rp_step, 2.0 / ($fine - 1)) : 1.0}]
        set cp_step [expr {$fine > 1 ? pow($cp_step, 2.0 / ($fine - 1)) : 1.0}]
    }
    return [list $all $rows]
}

# The candidate of CANDIDATES with the largest least margin in screen
# ROWS, the first in name order among equals.
proc tandem::match::best {candidates rows} {
    set name [lindex [pick $candidates [leasts $rows] 1 0.0] 0]
    foreach candidate $candidates {
        if {[dict get $candidate candidate] eq $name} {
            return $candidate
        }
    }
    tandem::fail "match: no screened candidate"
}

# ---------------------------------------------------------------- one point
# The L-section of LOAD from one point at CORNER and LEVEL under an ideal
# drive, as a candidate with the point's timepoints. With DATA, the
# design's folder, the point starts from its committed state where one
# exists (tandem::states::first), else cold from the record.
proc tandem::match::part {context load corner level {data ""}} {
    set setup [setup $context $corner [tandem::rectifier::ideal] $load]
    puts stderr "match: $load $corner $level dBm: [tandem::rectifier::form_text [dict get $setup form]]"
    set folder [file join [dict get $context build] runs match part_[dict get $context view]_${load}_${corner}_$level]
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
    return [dict create load $load candidate $corner$level corner $corner power_dbm $level \
                rp_ohm [dict get $section rp_ohm] cp_f [dict get $section cp_f] \
                shunt_h [dict get $section shunt_h] series_f [dict get $section series_f] \
                timepoints [dict get $point timepoints]]
}

# A candidate as the match of tandem::rectifier::source.
proc tandem::match::drive_of {candidate} {
    return [dict merge $candidate [dict create source_ohm $tandem::power::source_ohm]]
}

# A candidate table row as a candidate.
proc tandem::match::from_row {row} {
    variable candidate_fields
    set candidate [dict create]
    foreach field $candidate_fields value $row {
        dict set candidate $field $value
    }
    return $candidate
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

# One pce sweep of LOAD at CORNER through the parts of CANDIDATE, or under
# the ideal drive when CANDIDATE is empty. Returns {row points}: the row of
# the row table, and a row of the point table for each point.
proc tandem::match::sweep_row {context limits load corner candidate} {
    if {$candidate eq ""} {
        set drive [tandem::rectifier::ideal]
        set form delivered
        set name delivered
    } else {
        set drive [tandem::rectifier::source [drive_of $candidate]]
        set form available
        set name [dict get $candidate candidate]
    }
    set setup [setup $context $corner $drive $load]
    puts stderr "match: $name $load $corner: [tandem::rectifier::form_text [dict get $setup form]]"
    # a point beyond the window's top or foot that fails leaves out the
    # levels beyond it (tandem::pce::spare), which the row names
    dict set setup spare_ends 1
    set folder [file join [dict get $context build] runs match ${name}_${load}_$corner]
    # a sweep that does not converge is a row of its own, which no choice
    # takes; the timepoints are every run of this process's sweep, the
    # attempts at the levels it left out among them
    set used $tandem::steady::used
    if {[catch {tandem::pce::sweep $setup $folder} rows options]} {
        if {[dict get $options -errorcode] ne "TANDEM"} {
            return -options $options $rows
        }
        puts stderr "match: $name $load $corner: $rows"
        return [list [list $load $name $corner $form none none none none none none none 0 0 -] {}]
    }
    set points {}
    foreach row $rows {
        lassign $row level vout pce pin timepoints iterations g b
        set lost [expr {$form eq "delivered" ? 0.0 : [tandem::pce::reflected $level $pin]}]
        lappend points [list $load $name $corner $form $level $vout $pce $pin $g $b $lost $timepoints $iterations]
    }
    set timepoints [expr {$tandem::steady::used - $used}]
    set spared [tandem::pce::left_out $rows]
    set row [concat [list $load $name $corner $form] [figure_words [judged $limits $rows]]]
    lappend row [llength $rows] $timepoints [expr {[llength $spared] ? [join $spared {;}] : "-"}]
    return [list $row $points]
}

# ---------------------------------------------------------------- child
# One sweep in a tandem-sizer process of its own, in a build folder of its
# own that holds a copy of the record and netlist of BUILD. SPEC is {load
# corner candidate}, the candidate empty for the delivered form. Returns
# {row points} as tandem::match::sweep_row does.
proc tandem::match::child {design build spec {view schematic}} {
    lassign $spec load corner candidate
    set name [dict get $design name]
    set label [expr {$candidate eq "" ? "delivered" : [dict get $candidate candidate]}]
    set folder [file join [folder $design $build $view] rows ${label}_${load}_$corner]
    file delete -force $folder
    file mkdir [file join $folder record] [file join $folder netlist]
    file copy [file join $build record $name.tcl] [file join $folder record $name.tcl]
    file copy [netlist_of $build $view] [file join $folder netlist rectifier.spice]
    tandem::write_file [file join $folder row.tcl] "[list $spec]\n"

    set command [list [info nameofexecutable] [file join $tandem::root bin tandem-sizer] match \
                     --row [file join $folder row.tcl] --design [dict get $design path] --build $folder]
    if {[catch {open |[concat $command [list </dev/null 2> [file join $folder row.log]]] r} channel]} {
        tandem::fail "match: the sweep process did not start: $channel"
    }
    set output [tandem::spice::drain $channel]
    if {[catch {close $channel}]} {
        tandem::fail "match: the sweep process of $label $load $corner failed\
                      ([tandem::shown [file join $folder row.log]])"
    }
    set row ""
    set points {}
    foreach line [split $output \n] {
        if {[regexp {^row: (.*)$} $line -> found]} {
            set row $found
        } elseif {[regexp {^point: (.*)$} $line -> found]} {
            lappend points $found
        }
    }
    if {$row eq ""} {
        tandem::fail "match: the sweep process of $label $load $corner printed no row"
    }
    return [list $row $points]
}

# The child's side: the sweep of the spec in PATH, its row and points each
# printed on one line.
proc tandem::match::row_main {design build path} {
    variable limits
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "match: $shown: cannot read the sweep spec"
    }
    set text [tandem::read_file $path]
    if {![string is list $text] || [llength $text] != 1 || ![string is list [lindex $text 0]]
        || [llength [lindex $text 0]] != 3} {
        tandem::fail "match: $shown: not one spec of load, corner and candidate"
    }
    lassign [lindex $text 0] load corner candidate
    if {![dict exists $design corners $corner] || ([llength $candidate] % 2)} {
        tandem::fail "match: $shown: not one spec of load, corner and candidate"
    }
    set context [context $design $build 1]
    set limit_rows [tandem::limits::rows [file join $tandem::root $limits]]
    lassign [sweep_row $context $limit_rows $load $corner $candidate] row points
    foreach point $points {
        puts "point: $point"
    }
    puts "row: $row"
}

# The sweeps of SPECS ({label spec} pairs) in processes of their own,
# ss_cold first because its sweeps are the longest: in one Tcl process the
# element model of eight sweeps kept that process busy while the ngspice
# processes waited. Returns {rows points}.
proc tandem::match::children {design build jobs specs {view schematic}} {
    set jobs_list {}
    foreach corner {ss_cold ff_hot tt} {
        foreach {label spec} $specs {
            if {[lindex $spec 1] eq $corner} {
                lappend jobs_list [list $label [list tandem::match::child $design $build $spec $view]]
            }
        }
    }
    foreach {label spec} $specs {
        if {[lindex $spec 1] ni {ss_cold ff_hot tt}} {
            lappend jobs_list [list $label [list tandem::match::child $design $build $spec $view]]
        }
    }
    set rows {}
    set points {}
    foreach result [dict values [tandem::spice::pool $jobs_list $jobs sweep]] {
        lassign $result row found
        lappend rows $row
        set points [concat $points $found]
    }
    return [list $rows $points]
}

# ---------------------------------------------------------------- choice
# The candidate of each load with the largest least margin over its
# corners, from the available-form rows, as a dict by load of {candidate
# margin}. A candidate with a sweep that did not converge is not taken.
proc tandem::match::choose {rows} {
    set least [dict create]
    foreach row $rows {
        lassign $row load candidate corner form
        if {$form ne "available"} {
            continue
        }
        set margin [lindex $row 10]
        if {$margin eq "none"} {
            dict set least $load $candidate none
        } elseif {![tandem::number $margin]} {
            tandem::fail "match: the margin '$margin' of $load through $candidate is not a number"
        } elseif {![dict exists $least $load $candidate]} {
            dict set least $load $candidate $margin
        } elseif {[dict get $least $load $candidate] ne "none" && $margin < [dict get $least $load $candidate]} {
            dict set least $load $candidate $margin
        }
    }
    if {[dict size $least] == 0} {
        tandem::fail "match: no available-form rows to choose from"
    }
    set chosen [dict create]
    dict for {load candidates} $least {
        set best ""
        foreach candidate [lsort -dictionary [dict keys $candidates]] {
            set margin [dict get $candidates $candidate]
            if {$margin eq "none"} {
                continue
            }
            if {$best eq "" || $margin > [lindex $best 1]} {
                set best [list $candidate $margin]
            }
        }
        if {$best eq ""} {
            tandem::fail "match: no candidate of load $load converged at every corner"
        }
        dict set chosen $load $best
    }
    return $chosen
}

# ---------------------------------------------------------------- tables
proc tandem::match::folder {design build {view schematic}} {
    view_folder [file join $build match [dict get $design name]] $view
}

# The delivered points of a point table as a dict by load and corner of
# {level vout pce g b} rows sorted by level.
proc tandem::match::delivered_points {rows} {
    set delivered [dict create]
    foreach row $rows {
        lassign $row load - corner form level vout pce - g b
        if {$form ne "delivered"} {
            continue
        }
        set points {}
        if {[dict exists $delivered $load $corner]} {
            set points [dict get $delivered $load $corner]
        }
        dict set delivered $load $corner [lappend points [list $level $vout $pce $g $b]]
    }
    dict for {load corners} $delivered {
        dict for {corner points} $corners {
            dict set delivered $load $corner [lsort -real -index 0 $points]
        }
    }
    return $delivered
}

proc tandem::match::read_points {path} {
    variable point_fields
    return [lmap row [tandem::table::read $path $point_fields 4 "match point table"] {lrange $row 0 end-1}]
}

proc tandem::match::read_candidates {path} {
    variable candidate_fields
    return [lmap row [tandem::table::read $path $candidate_fields 3 "match candidate table" {power_dbm}] {
        from_row [lrange $row 0 end-1]}]
}

proc tandem::match::read_screen {path} {
    variable screen_fields
    return [lmap row [tandem::table::read $path $screen_fields 3 "match screen table" \
                          {peak_dbm low_dbm high_dbm}] {lrange $row 0 end-1}]
}

proc tandem::match::read_rows {path} {
    variable row_fields
    return [lmap row [tandem::table::read $path $row_fields 4 "match row table" \
                          {peak_pct peak_dbm range15_db low_dbm high_dbm sensitivity_dbm margin spared}] {
        lrange $row 0 end-1}]
}

# ---------------------------------------------------------------- stages
# The delivered form: a pce sweep of every load at each of its corners
# under the ideal drive, whose points hold the admittance and output at
# each power the rectifier takes. Written as delivered.tsv.
proc tandem::match::delivered {design build jobs command {view schematic}} {
    variable point_fields
    set specs {}
    foreach {load corners} [loads $design] {
        foreach corner $corners {
            lappend specs "delivered $load $corner" [list $load $corner ""]
        }
    }
    lassign [children $design $build $jobs $specs $view] rows points
    foreach row $rows {
        if {[lindex $row 10] eq "none"} {
            tandem::fail "match: the delivered sweep of [lindex $row 0] at [lindex $row 2] did not converge"
        }
    }
    set points [lsort -index 0 [lsort -index 2 [lsort -real -index 4 $points]]]
    tandem::table::write [file join [folder $design $build $view] delivered.tsv] \
        "delivered-form points of every load and corner" $command \
        [list "The pce sweep under an ideal drive: at each power the rectifier takes (level)," \
             "its output, PCE over that power, and the admittance G and B at the fundamental" \
             "at rf, from which every candidate match is built and screened."] \
        $point_fields $points 4 {timepoints iterations}
}

# The screen: every candidate of every load from the delivered points,
# with its margins at each corner. Written as candidates.tsv and
# screen.tsv; prints the candidates the confirmation takes.
proc tandem::match::screen_all {design build command {view schematic}} {
    variable candidate_fields
    variable screen_fields
    variable limits
    set folder [folder $design $build $view]
    set delivered [delivered_points [read_points [file join $folder delivered.tsv]]]
    set limit_rows [tandem::limits::rows [file join $tandem::root $limits]]
    set band [dict get $design band_hz]
    set all {}
    set rows {}
    foreach {load corners} [loads $design] {
        if {![dict exists $delivered $load]} {
            tandem::fail "match: the delivered table has no load $load"
        }
        set own [dict create]
        foreach corner $corners {
            if {![dict exists $delivered $load $corner]} {
                tandem::fail "match: the delivered table has no sweep of $load at $corner"
            }
            dict set own $corner [dict get $delivered $load $corner]
        }
        lassign [candidates $limit_rows $load $own $band] found screen
        set all [concat $all $found]
        set rows [concat $rows $screen]
    }
    tandem::table::write [file join $folder candidates.tsv] "every candidate L-section" $command \
        [list "The L-section of each corner's admittance at each candidate power (corner and" \
             "power), and the coarse and fine grids of parts (corner grid), each with the Rp" \
             "and Cp it matches exactly to 50 ohm."] \
        $candidate_fields [lmap candidate $all {
            lmap field $candidate_fields {dict get $candidate $field}}] 4
    tandem::table::write [file join $folder screen.tsv] "screened margins of every candidate" $command \
        [list "Each candidate at each corner from the delivered points: every point's" \
             "available power is the power it takes over the share the L-section passes." \
             "Margin in points, dB or dB by row; least over the load's corners."] \
        $screen_fields $rows 3

    # the picks as the confirmation takes them, from the tables as written
    set candidates [read_candidates [file join $folder candidates.tsv]]
    set screen [read_screen [file join $folder screen.tsv]]
    foreach {load corners} [loads $design] {
        set leasts [leasts [lsearch -all -inline -index 0 -exact $screen $load]]
        set picked [picks $candidates $screen $load]
        puts "match: load $load, [dict size $leasts] candidates, confirmed:\
              [join [lmap name $picked {format "%s (screened least margin %s)" $name \
                  [tandem::sig4 [dict get $leasts $name]]}] {, }]"
    }
}

# The candidates of LOAD that the confirmation sweeps, from the candidate
# and screen tables as read: the best CONFIRMED by least margin, no two
# within APART in both parts.
proc tandem::match::picks {candidates screen load} {
    variable confirmed
    variable apart
    set own [lmap candidate $candidates {
        expr {[dict get $candidate load] eq $load ? $candidate : [continue]}}]
    return [pick $own [leasts [lsearch -all -inline -index 0 -exact $screen $load]] $confirmed $apart]
}

# The confirmation: the picked candidates of every load swept through the
# source at each of its corners. Written as rows.tsv, with the delivered
# form's rows from the delivered points, and points.tsv; prints the choice.
proc tandem::match::confirm {design build jobs command {view schematic}} {
    variable row_fields
    variable point_fields
    variable limits
    set folder [folder $design $build $view]
    set delivered [delivered_points [read_points [file join $folder delivered.tsv]]]
    set candidates [read_candidates [file join $folder candidates.tsv]]
    set screen [read_screen [file join $folder screen.tsv]]
    set limit_rows [tandem::limits::rows [file join $tandem::root $limits]]
    set specs {}
    set rows {}
    foreach {load corners} [loads $design] {
        foreach name [picks $candidates $screen $load] {
            set candidate [named $candidates $load $name]
            foreach corner $corners {
                lappend specs "$name $load $corner" [list $load $corner $candidate]
            }
        }
        foreach corner $corners {
            set figures [judged $limit_rows [dict get $delivered $load $corner]]
            lappend rows [concat [list $load delivered $corner delivered] [figure_words $figures] \
                              [list [llength [dict get $delivered $load $corner]] 0 -]]
        }
    }
    lassign [children $design $build $jobs $specs $view] found points
    set rows [lsort -index 0 [lsort -index 2 [lsort -index 1 [lsort -index 3 [concat $rows $found]]]]]
    set points [lsort -index 0 [lsort -index 2 [lsort -index 1 [lsort -real -index 4 $points]]]]
    set chosen [lmap line [split [report [choose $rows]] \n] {regsub {^match: } $line {Chosen: }}]
    tandem::table::write [file join $folder rows.tsv] "rows of every confirmed candidate" $command \
        [concat [list "The pce sweep through each confirmed candidate's L-section (available form)" \
             "and the figures of the delivered points (delivered form, timepoints those of" \
             "delivered.tsv). Margin in points, dB or dB by row; none where the sweep did" \
             "not converge, and no choice takes that candidate. Spared: the levels a sweep" \
             "left out beyond a point that failed past the window's top or foot, where no" \
             "figure moves (tandem::pce::spare); their attempts count in the timepoints."] $chosen] \
        $row_fields $rows 4 {points timepoints}
    tandem::table::write [file join $folder points.tsv] "points of every confirming sweep" $command \
        [list "Each point of the sweeps through the confirmed candidates: the available" \
             "power (level), output, PCE over it, the power the rectifier takes, its" \
             "admittance, and the percentage of the available power reflected."] \
        $point_fields $points 4 {timepoints iterations}
    puts [join [split [report [choose $rows]] \n] \n]
}

# The lines that name each load's chosen candidate and its least margin,
# and by how much it falls short where it does.
proc tandem::match::report {chosen} {
    set lines {}
    dict for {load choice} $chosen {
        lassign $choice candidate margin
        set shortfall [expr {$margin < 0 ? ", short of every corner's rows by [tandem::sig4 [expr {-$margin}]]" : ""}]
        lappend lines "match: load $load through $candidate, least margin [tandem::sig4 $margin]$shortfall"
    }
    return [join $lines \n]
}

# The whole sweep, or one STAGE of it (delivered, screen or confirm), each
# reading the tables of the stages before it from the build folder.
proc tandem::match::sweep {design build jobs command {stage all} {view schematic}} {
    if {$stage ni {all delivered screen confirm}} {
        tandem::fail "match: unknown stage $stage (delivered, screen, confirm)"
    }
    netlist_file $build $view
    switch -- $stage {
        all {
            delivered $design $build $jobs $command $view
            screen_all $design $build $command $view
            confirm $design $build $jobs $command $view
        }
        delivered { delivered $design $build $jobs $command $view }
        screen    { screen_all $design $build $command $view }
        confirm   { confirm $design $build $jobs $command $view }
    }
}

# ---------------------------------------------------------------- staleness
# The extracted view's tables were swept on the layout of one commit, which
# layout.txt beside them names. A later layout that moves the rectifier's
# admittance by more than STALE in G or B at any corner leaves the chosen
# match tuned to a layout that is gone.
namespace eval tandem::match {
    variable stale 0.02
}

# The candidate of LOAD that the row table of VIEW chose (CHOSEN, as
# tandem::match::choose gives it), from that view's CANDIDATES.
proc tandem::match::chosen_candidate {chosen candidates load view} {
    if {![dict exists $chosen $load]} {
        tandem::fail "match: the $view row table has no candidate of load $load"
    }
    set name [lindex [dict get $chosen $load] 0]
    set candidate [named $candidates $load $name]
    if {$candidate eq ""} {
        tandem::fail "match: the $view candidate table has no $name of load $load"
    }
    return $candidate
}

# The commit that TABLES' layout.txt names.
proc tandem::match::layout_commit {tables} {
    set path [file join $tables layout.txt]
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "match: $shown is missing, so the extracted tables name no layout"
    }
    set commit ""
    set number 0
    foreach line [split [tandem::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^layout ([0-9a-f]{7,40})$} [string trim $line] -> found] || $commit ne ""} {
            tandem::fail "match: $shown:$number: not one line 'layout COMMIT'"
        }
        set commit $found
    }
    if {$commit eq ""} {
        tandem::fail "match: $shown names no layout commit"
    }
    return $commit
}

# The points the staleness check solves from TABLES, each {load corner
# level g b}: at every corner of each load, the level of the chosen
# candidate's point where it is an exact L-section, else the delivered
# level nearest the peak of the candidate's confirming sweep at that
# corner, with the delivered table's admittance at that level.
proc tandem::match::stale_points {design tables} {
    set rows [read_rows [file join $tables match_rows.tsv]]
    set chosen [choose $rows]
    set candidates [read_candidates [file join $tables match_candidates.tsv]]
    set delivered [delivered_points [read_points [file join $tables match_delivered.tsv]]]
    set points {}
    foreach {load corners} [loads $design] {
        set candidate [chosen_candidate $chosen $candidates $load extracted]
        set name [dict get $candidate candidate]
        foreach corner $corners {
            if {[dict get $candidate corner] ne "grid"} {
                set level [dict get $candidate power_dbm]
            } else {
                set row [lsearch -inline -regexp $rows "^$load $name $corner available "]
                if {$row eq ""} {
                    tandem::fail "match: the extracted row table has no sweep of $name for $load at $corner"
                }
                set level [lindex $row 5]
                if {![tandem::number $level]} {
                    tandem::fail "match: the sweep of $name for $load at $corner has no peak"
                }
            }
            if {![dict exists $delivered $load $corner]} {
                tandem::fail "match: the extracted delivered table has no sweep of $load at $corner"
            }
            set nearest ""
            foreach point [dict get $delivered $load $corner] {
                if {$nearest eq "" || abs([lindex $point 0] - $level) < abs([lindex $nearest 0] - $level)} {
                    set nearest $point
                }
            }
            lassign $nearest at - - g b
            lappend points [list $load $corner $at $g $b]
        }
    }
    return $points
}

# The admittance SOLVED {g b} of LOAD at CORNER and LEVEL against the
# committed {g b}: each within STALE of its committed value, else one line
# that names the corner and asks for the sweep. Returns the two changes as
# shares of the committed values.
proc tandem::match::stale_judge {load corner level committed solved} {
    variable stale
    set changes {}
    foreach {name old new} [list G [lindex $committed 0] [lindex $solved 0] B [lindex $committed 1] [lindex $solved 1]] {
        if {![tandem::number $old] || ![tandem::number $new] || $old == 0} {
            tandem::fail "match: the $name of $load at $corner and $level dBm is '$new' against '$old', not two numbers"
        }
        set change [expr {$new / $old - 1.0}]
        lappend changes $change
        if {abs($change) > $stale} {
            tandem::fail [format "match: at %s the extracted %s of %s at %s dBm is %+.2f %% off the committed table,\
                                  past %g %%, so the layout has moved since the extracted match sweep: rerun it\
                                  (make extract, then make match-sweep VIEW=extracted)" \
                              $corner $name $load $level [expr {100.0 * $change}] [expr {100.0 * $stale}]]
        }
    }
    return $changes
}

# ---------------------------------------------------------------- rebuild
# The match file from the committed tables of each of VIEWS (both by
# default): each load's candidate chosen by the row table, rebuilt from one
# point at its corner and power under the ideal drive on the view's
# netlist, or a grid point's parts as the candidate table holds them. The
# record of the build gains the schematic view's match lines.
proc tandem::match::main {design build data jobs command {views ""}} {
    if {$views eq ""} {
        set views $tandem::match::views
    }
    set name [dict get $design name]
    set jobs_list {}
    set found [dict create]
    set contexts [dict create]
    foreach view $views {
        set tables [data_of $data $view]
        set chosen [choose [read_rows [file join $tables match_rows.tsv]]]
        set candidates [read_candidates [file join $tables match_candidates.tsv]]
        foreach {load corners} [loads $design] {
            set candidate [chosen_candidate $chosen $candidates $load $view]
            set wanted [dict get $candidate candidate]
            set corner [dict get $candidate corner]
            if {$corner eq "grid"} {
                dict set candidate timepoints 0
                dict set candidate view $view
                dict set found $view $load $candidate
            } elseif {![dict exists $design corners $corner]} {
                tandem::fail "match: the $view candidate $wanted of load $load names corner $corner,\
                              which the design lacks"
            } else {
                if {![dict exists $contexts $view]} {
                    dict set contexts $view [context $design $build $jobs $view]
                }
                lappend jobs_list [list "part $view $load $wanted" \
                                       [list tandem::match::part [dict get $contexts $view] $load $corner \
                                            [dict get $candidate power_dbm] $tables]]
            }
        }
    }
    # the staleness check of the extracted tables, in the same pool
    set stale_list {}
    if {"extracted" in $views} {
        set tables [data_of $data extracted]
        layout_commit $tables
        set band_omega [omega [dict get $design band_hz]]
        if {![dict exists $contexts extracted]} {
            dict set contexts extracted [context $design $build $jobs extracted]
        }
        set stale_list [stale_points $design $tables]
        foreach point $stale_list {
            lassign $point load corner level
            lappend jobs_list [list "stale extracted $load $corner" \
                                   [list tandem::match::part [dict get $contexts extracted] $load $corner \
                                        $level $tables]]
        }
    }
    set stales [dict create]
    dict for {label candidate} [tandem::spice::pool $jobs_list $jobs point] {
        set view [lindex $label 1]
        if {[lindex $label 0] eq "stale"} {
            dict set stales [lrange $label 2 3] $candidate
            continue
        }
        dict set candidate view $view
        dict set found $view [dict get $candidate load] $candidate
    }
    foreach point $stale_list {
        lassign $point load corner level g b
        set solved [dict get $stales [list $load $corner]]
        lassign [stale_judge $load $corner $level [list $g $b] \
                     [list [expr {1.0 / [dict get $solved rp_ohm]}] [expr {$band_omega * [dict get $solved cp_f]}]]] \
            g_change b_change
        puts stderr [format "match: stale check of %s at %s, %s dBm: G %+.2f %%, B %+.2f %%, %d timepoints" \
                         $load $corner $level [expr {100.0 * $g_change}] [expr {100.0 * $b_change}] \
                         [dict get $solved timepoints]]
    }
    set loads {}
    foreach view $views {
        foreach {load corners} [loads $design] {
            lappend loads [list $load [dict get $found $view $load]]
        }
    }
    set path [file join $build match $name.tcl]
    tandem::write_file $path [text $name [dict get $design band_hz] $tandem::power::source_ohm $loads $command]
    puts stderr "match: [tandem::shown $path]"
    tandem::record::replace [file join $build record $name.tcl] match \
        [lmap pair $loads {
            lassign $pair load match
            if {[dict get $match view] ne "schematic"} {
                continue
            }
            format "match %-6s %s" $load [join [lmap field {candidate corner power_dbm rp_ohm cp_f shunt_h series_f} {
                set value [dict get $match $field]
                list $field [expr {[tandem::number $value] ? [tandem::sig4 $value] : $value}]}]]
        }]
    foreach pair $loads {
        lassign $pair load match
        set prefix $load.[dict get $match view]
        puts "$prefix.candidate = [dict get $match candidate]"
        foreach field {shunt_h series_f} {
            puts "$prefix.$field = [tandem::sig4 [dict get $match $field]]"
        }
    }
}
