# ============================================================================
# match.test   L-section input match and the match file
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [scratch match]
set cases tests/cases/match

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

set band  915e6
set omega [expr {2.0 * acos(-1.0) * $band}]

# Rp = 5 kohm and Cp = 0.2 pF into 50 ohm
proc example {} {
    tandem::match::lsection 2e-4 [expr {$::omega * 0.2e-12}] $::band 50
}

# A load's dict as the match step writes it, rebuilt at tt and POWER.
proc with_run {match power timepoints} {
    dict set match candidate tt$power
    dict set match corner tt
    dict set match view schematic
    dict set match power_dbm $power
    dict set match timepoints $timepoints
    return $match
}

# ---------------------------------------------------------------- hand calculation
# Rp = 5 kohm and Cp = 0.2 pF at 915 MHz into 50 ohm:
#   omega = 2 pi 915e6                  = 5.7491146e9 rad/s
#   G     = 1 / 5000                    = 2.0e-4 S
#   B     = omega 0.2e-12               = 1.1498229e-3 S
#   Q     = sqrt(5000 / 50 - 1)         = sqrt(99) = 9.9498744
#   B'    = -G Q                        = -1.9899749e-3 S
#   B' - B                              = -3.1397978e-3 S
#   L     = 1 / (omega 3.1397978e-3)    = 55.398417 nH
#   X     = -B' / (G^2 + B'^2) = Q 50   = 497.49372 ohm
#   C     = 1 / (omega 497.49372)       = 0.34963221 pF
test match-1 {the L-section for 5 kohm and 0.2 pF by hand} -body {
    set match [example]
    set total [expr {$omega * [dict get $match cp_f] - 1.0 / ($omega * [dict get $match shunt_h])}]
    list [near [dict get $match q] 9.9498744 1e-6] [near $total -1.9899749e-3 1e-6] \
        [near [dict get $match shunt_h] 55.398417e-9 1e-6] \
        [near [dict get $match series_f] 0.34963221e-12 1e-6] \
        [near [dict get $match rp_ohm] 5000 1e-6] [near [dict get $match cp_f] 0.2e-12 1e-6]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- input impedance
# A 1 A AC source into the series capacitor makes v(in) the impedance.
test match-2 {ngspice sees 50 ohm into the L-section at 915 MHz} -body {
    set match [example]
    set params {}
    foreach name {series_f shunt_h rp_ohm cp_f} {
        lappend params $name=[format %.10g [dict get $match $name]]
    }
    set run [dict create name lsection folder $folder/lsection title lsection \
                 header ".param [join $params]" temp 27 \
                 body [tandem::read_file $cases/lsection.sp] values {zin_r zin_x} tables {}]
    set values [dict get [tandem::ngspice::run_all [list $run] 1] lsection values]
    set R [dict get $values zin_r]
    set X [dict get $values zin_x]
    list [near [expr {hypot($R, $X)}] 50 0.01] [expr {abs($X) <= 0.5}] \
        [regexp -line {^set num_threads=1$} [tandem::read_file $folder/lsection/.spiceinit]]
} -result {1 1 1} -errorOutput {run 1/1 lsection: done
}

test match-3 {the impedance of the parts is 50 + j0 ohm} -body {
    lassign [tandem::match::input_impedance [example] $band] R X
    list [near $R 50 1e-6] [expr {abs($X) <= 50e-6}]
} -result {1 1}

# ---------------------------------------------------------------- limits
test match-4 {Rp of 50.01 ohm still has a match} -body {
    set match [tandem::match::lsection [expr {1.0 / 50.01}] [expr {$omega * 0.2e-12}] $band 50]
    lassign [tandem::match::input_impedance $match $band] R X
    list [near $R 50 1e-6] [expr {abs($X) <= 50e-6}] [expr {[dict get $match q] < 0.015}]
} -result {1 1 1}

test match-5 {Rp at or below the source, or G of zero, fails} -body {
    list [failure {tandem::match::lsection [expr {1.0 / 50}] 1e-3 $band 50}] \
        [failure {tandem::match::lsection [expr {1.0 / 20}] 1e-3 $band 50}] \
        [failure {tandem::match::lsection 0 1e-3 $band 50}]
} -result {{match: Rp 50 ohm is not above the 50 ohm source, so no L-section steps it down} {match: Rp 20 ohm is not above the 50 ohm source, so no L-section steps it down} {match: the input conductance 0 S is not above zero}}

test match-6 {a garbled conductance, band or source fails} -body {
    list [failure {tandem::match::lsection 2e-4x 1e-3 $band 50}] \
        [failure {tandem::match::lsection 2e-4 1e-3 0 50}] \
        [failure {tandem::match::lsection 2e-4 1e-3 $band -50}]
} -result {{match: G '2e-4x' is not a number} {match: the band 0 Hz is not above zero} {match: the source -50 ohm is not above zero}}

# ---------------------------------------------------------------- match file
proc two_loads {} {
    set second [tandem::match::lsection [expr {1.0 / 12590}] [expr {$::omega * 0.1271e-12}] $::band 50]
    return [list [list 1meg [with_run [example] -18 3430]] [list 500k [with_run $second -15 2875]]]
}

test match-7 {a match file reads back as written, to four digits} -body {
    set path $folder/round_trip.tcl
    tandem::write_file $path [tandem::match::text rect915_1meg $band 50 [two_loads] "tandem-sizer match -j 2"]
    set match [tandem::match::parse $path]
    set same 1
    foreach pair [two_loads] {
        lassign $pair load values
        foreach field {power_dbm rp_ohm cp_f shunt_h series_f timepoints} {
            if {[dict get $match loads schematic $load $field] != [tandem::sig4 [dict get $values $field]]} {
                set same 0
            }
        }
        foreach field {view candidate corner} {
            if {[dict get $match loads schematic $load $field] ne [dict get $values $field]} {
                set same 0
            }
        }
    }
    list [dict get $match band_hz] [dict get $match source_ohm] [dict keys [dict get $match loads schematic]] $same \
        [regexp -line {^# Written by tandem-sizer match -j 2\.$} [tandem::read_file $path]]
} -result {915000000 50 {1meg 500k} 1 1}

test match-8 {the four-digit parts still match within 1 %} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    set results {}
    foreach load {1meg 500k} {
        lassign [tandem::match::input_impedance [tandem::match::for_load $match schematic $load $band] $band] R X
        lappend results [near [expr {hypot($R, $X)}] 50 0.01] [expr {abs($X) <= 0.5}]
    }
    set results
} -result {1 1 1 1}

test match-9 {a missing file fails} -body {
    failure {tandem::match::parse $cases/none.tcl}
} -result {tests/cases/match/none.tcl: cannot read the match file}

test match-10 {an unbalanced brace fails} -body {
    failure {tandem::match::parse $cases/garbled.tcl}
} -result {tests/cases/match/garbled.tcl:7: the line is not a list of words}

test match-11 {an unknown key fails} -body {
    failure {tandem::match::parse $cases/unknown_key.tcl}
} -result {tests/cases/match/unknown_key.tcl:7: unknown key load_ohm}

test match-12 {a load with a field missing fails} -body {
    failure {tandem::match::parse $cases/field_missing.tcl}
} -result {tests/cases/match/field_missing.tcl:7: key load 1meg: field series_f is missing}

test match-13 {a value that is not a number fails} -body {
    failure {tandem::match::parse $cases/not_number.tcl}
} -result {tests/cases/match/not_number.tcl:7: key load 1meg shunt_h: 55.4n is not a number}

# Each line of the round trip is changed in turn.
test match-14 {a key given twice, a load given twice and an Rp of zero fail} -body {
    set text [tandem::read_file $folder/round_trip.tcl]
    set results {}
    foreach {from to} {
        "source_ohm   50\n"   "source_ohm   50\nsource_ohm   50\n"
        "load 500k "          "load 1meg "
        "rp_ohm 5000 "        "rp_ohm 0 "
        "band_hz "            "# band_hz "
    } {
        tandem::write_file $folder/changed.tcl [string map [list $from $to] $text]
        lappend results [failure {tandem::match::parse $folder/changed.tcl}]
    }
    set results
} -result {{build/tests/match/changed.tcl:18: key source_ohm: given twice} {build/tests/match/changed.tcl:20: key load 1meg: given twice in view schematic} {build/tests/match/changed.tcl:19: key load 1meg rp_ohm: 0 is not above zero} {build/tests/match/changed.tcl: key band_hz is missing}}

# ---------------------------------------------------------------- one load
test match-15 {a load is found by its value} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    list [dict get [tandem::match::for_load $match schematic 1e6 $band] shunt_h] \
        [dict get [tandem::match::for_load $match schematic 500K $band] shunt_h]
} -result {5.54e-08 8.747e-08}

test match-16 {a 75 ohm source fails} -body {
    failure {tandem::match::for_load [tandem::match::parse $cases/source_75.tcl] schematic 1meg $band}
} -result {tests/cases/match/source_75.tcl: key source_ohm: the match is for a 75 ohm source, but the specification's PCE is for a 50 ohm source}

test match-17 {a load the file lacks fails and names those it has} -body {
    failure {tandem::match::for_load [tandem::match::parse $folder/round_trip.tcl] schematic 300k $band}
} -result {build/tests/match/round_trip.tcl: no load 300k in view schematic (1meg, 500k)}

test match-18 {a file for another band fails} -body {
    failure {tandem::match::for_load [tandem::match::parse $folder/round_trip.tcl] schematic 1meg 868e6}
} -result {build/tests/match/round_trip.tcl: key band_hz: the match is for 915000000 Hz, not the band 868e6 Hz}

test match-19 {a band 1 ppm away still holds} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    list [dict get [tandem::match::for_load $match schematic 1meg [expr {$band * (1 + 0.9e-6)}]] rp_ohm] \
        [failure {tandem::match::for_load $match schematic 1meg [expr {$band * (1 + 1.1e-6)}]}]
} -result {5000 {build/tests/match/round_trip.tcl: key band_hz: the match is for 915000000 Hz, not the band 915001006.5 Hz}}

# ---------------------------------------------------------------- SPICE values
test match-20 {SPICE values in ohm} -body {
    lmap text {1meg 1MEG 500k 300k 1e6 50 2.2k} {tandem::match::ohms $text}
} -result {1000000.0 1000000.0 500000.0 300000.0 1000000.0 50.0 2200.0}

test match-21 {a garbled SPICE value fails} -body {
    list [failure {tandem::match::ohms 1megx}] [failure {tandem::match::ohms k}]
} -result {{match: load '1megx' is not a SPICE value} {match: load 'k' is not a SPICE value}}


# ---------------------------------------------------------------- reflection
# The ff_hot admittance at -18 dBm through the L-section of the tt
# admittance at -18 dBm (issue 24), Rp 7,278 ohm and Cp 0.139 pF through
# 87.46 nH and 0.2197 pF, by hand:
#   omega        = 2 pi 915e6                      = 5.7491146e9 rad/s
#   G            = 1 / 7278                        = 1.3740038e-4 S
#   B            = omega 0.139e-12                 = 7.9912692e-4 S
#   1 / omega L  = 1 / (omega 87.46e-9)            = 1.9887929e-3 S
#   B'           = B - 1 / omega L                 = -1.1896660e-3 S
#   R            = G / (G^2 + B'^2)                = 95.803872 ohm
#   X            = -B' / (G^2 + B'^2) - 1 / omega C = 829.50720 - 791.71520 = 37.792007 ohm
#   |Gamma|^2    = ((R - 50)^2 + X^2) / ((R + 50)^2 + X^2) = 15.542953 %
# The issue's 15.0 % came from the admittance before its rounding to these
# three digits: with the delivered table's G of 1.374e-4 S and B of
# 7.968e-4 S (Cp 0.13860 pF) the same steps give R = 95.435 ohm,
# X = 36.215 ohm and 15.028690 %.
test match-22 {the reflected share of an admittance through an L-section by hand} -body {
    list [format %.6f [tandem::match::reflected [expr {1.0 / 7278}] [expr {$omega * 0.139e-12}] \
                           87.46e-9 0.2197e-12 $band 50]] \
        [format %.6f [tandem::match::reflected 1.374e-4 7.968e-4 87.46e-9 0.2197e-12 $band 50]]
} -result {15.542953 15.028690}

# The same parts in ngspice: the power into the series capacitor from a
# 50 ohm source of 1 V, against the 2.5 mW available.
test match-23 {the reflected share against the power balance of ngspice, within 1 %} -body {
    set run [dict create name balance folder $folder/balance title balance \
                 header ".param series_f=0.2197e-12 shunt_h=87.46e-9 rp_ohm=7278 cp_f=0.139e-12" temp 27 \
                 body [tandem::read_file $cases/balance.sp] values {lost_pct} tables {}]
    set lost [dict get [tandem::ngspice::run_all [list $run] 1] balance values lost_pct]
    set share [tandem::match::reflected [expr {1.0 / 7278}] [expr {$omega * 0.139e-12}] \
                   87.46e-9 0.2197e-12 $band 50]
    list [near $share $lost 0.01] [expr {$lost > 15.0 && $lost < 16.0}]
} -result {1 1} -errorOutput {run 1/1 balance: done
}

test match-24 {a matched admittance reflects nothing, and a garbled one fails} -body {
    set parts [example]
    list [expr {[tandem::match::reflected 2e-4 [expr {$omega * 0.2e-12}] [dict get $parts shunt_h] \
                     [dict get $parts series_f] $band 50] < 1e-9}] \
        [failure {tandem::match::reflected 0 1e-3 80e-9 0.2e-12 $band 50}] \
        [failure {tandem::match::reflected 2e-4 1e-3x 80e-9 0.2e-12 $band 50}]
} -result {1 {match: the input conductance 0 S is not above zero} {match: B '1e-3x' is not a number}}

# The series capacitor of 0.2197 pF fixes Rp at 50 (1 + (1 / (omega C) / 50)^2)
# = 50 (1 + (791.71520 / 50)^2) = 12,586.259 ohm.
test match-25 {the admittance an L-section matches exactly inverts the L-section} -body {
    lassign [tandem::match::matched 87.46e-9 0.2197e-12 $band 50] rp cp
    set parts [tandem::match::lsection [expr {1.0 / $rp}] [expr {$omega * $cp}] $band 50]
    list [format %.3f $rp] [near [dict get $parts shunt_h] 87.46e-9 1e-9] \
        [near [dict get $parts series_f] 0.2197e-12 1e-9] \
        [failure {tandem::match::matched 0 0.2e-12 $band 50}]
} -result {12586.259 1 1 {match: shunt '0' is not a number above zero}}

# ---------------------------------------------------------------- screen
# The point of match-22 taking 30 % at -18 dBm with 2 V out: the L-section
# passes 84.457047 % of the available power, so it is available at
# -18 - 10 log10(0.84457047) = -17.266359 dBm and its PCE falls to
# 30 x 0.84457047 = 25.337114 %.
test match-26 {a delivered point screened through a candidate by hand} -body {
    set candidate [dict create candidate tt-18 shunt_h 87.46e-9 series_f 0.2197e-12]
    set point [list -18 2.0 30.0 [expr {1.0 / 7278}] [expr {$omega * 0.139e-12}]]
    lmap value [lindex [tandem::match::screen [list $point] $candidate $band] 0] {format %.6f $value}
} -result {-17.266359 2.000000 25.337114 15.542953}

# Delivered points of one corner: each power with G rising 3 dB a step and
# B fixed, PCE and output made up. ff_hot at -15 dBm has Rp of 40 ohm.
proc delivered_corner {corner {low_rp ""}} {
    set points {}
    foreach level {-27 -24 -21 -18 -15 -12} pce {10 20 35 40 30 15} vout {0.5 0.8 1.3 2.0 2.6 3.0} {
        set g [expr {1.0 / 12590 * pow(10.0, ($level + 18) / 20.0)}]
        if {$low_rp ne "" && $level == -15} {
            set g [expr {1.0 / $low_rp}]
        }
        lappend points [list $level $vout $pce $g [expr {$::omega * 0.1271e-12}]]
    }
    return $points
}

test match-27 {an admittance under 50 ohm drops its candidate with one line and the others go on} -body {
    set delivered [dict create tt [delivered_corner tt] ff_hot [delivered_corner ff_hot 40]]
    set candidates [tandem::match::exact 1meg $delivered $band]
    lmap candidate $candidates {dict get $candidate candidate}
} -result {tt-24 tt-21 tt-18 tt-15 ff_hot-24 ff_hot-21 ff_hot-18} -errorOutput {match: candidate 1meg ff_hot-15 left out: Rp 40 ohm is not above the 50 ohm source, so no L-section steps it down
}

test match-28 {a corner whose sweep lacks a candidate power, or with no candidate at all, fails} -body {
    list [failure {tandem::match::exact 1meg [dict create tt [lrange [delivered_corner tt] 0 2]] $band}] \
        [catch {tandem::match::exact 1meg [dict create tt [lmap point [delivered_corner tt] {
            lreplace $point 3 3 0.05}]] $band} message] $message
} -result {{match: the delivered sweep of 1meg at tt has no point at -18 dBm} 1 {match: load 1meg has no L-section at any corner and power}} -match glob -errorOutput {*}

# Rp from 8 to 18 kohm in three equal ratios is 8, 12 and 18 kohm, each
# grid point an L-section that matches its Rp and Cp exactly.
test match-29 {a grid runs from end to end in equal ratios, and equal ends are one value} -body {
    set grid [tandem::match::lattice 1meg grid 3 8000 18000 0.13e-12 0.13e-12 $band]
    list [llength $grid] [lmap candidate $grid {dict get $candidate candidate}] \
        [lmap candidate $grid {format %.5g [dict get $candidate rp_ohm]}] \
        [lsort -unique [lmap candidate $grid {
            expr {[tandem::match::reflected [expr {1.0 / [dict get $candidate rp_ohm]}] \
                       [expr {$::omega * [dict get $candidate cp_f]}] [dict get $candidate shunt_h] \
                       [dict get $candidate series_f] $::band 50] < 1e-9}}]] \
        [lsort -unique [lmap candidate $grid {dict get $candidate corner}]] \
        [lsort -unique [lmap candidate $grid {dict get $candidate power_dbm}]] \
        [failure {tandem::match::lattice 1meg grid 3 18000 8000 0.13e-12 0.13e-12 $band}]
} -result {3 {grid-00-00 grid-01-00 grid-02-00} {8000 12000 18000} 1 grid none {match: the grid from '18000' to '8000' is not a range above zero}}

# The screen stands in as a stub whose least margin falls with the distance
# in log of the admittance a candidate matches from a target Rp of ::RP and
# Cp of 0.1315 pF, thirty times faster in Cp, so the best candidate is the
# one nearest the target. The exact L-sections match 8 to 20 kohm and
# 0.125 to 0.14 pF.
proc with_screen_stub {script} {
    rename tandem::match::screened saved_screened
    rename tandem::match::exact saved_exact
    proc tandem::match::screened {limits load candidates delivered band} {
        lmap candidate $candidates {
            set far [expr {-abs(log([dict get $candidate rp_ohm] / $::rp))
                           - 30.0 * abs(log([dict get $candidate cp_f] / 0.1315e-12))}]
            list $load [dict get $candidate candidate] tt 40 -18 14 -26 -12 -24 $far $far
        }
    }
    proc tandem::match::exact {load delivered band} {
        lmap {name rp cp} {tt-24 20000 0.125e-12 tt-15 8000 0.14e-12} {
            set section [tandem::match::lsection [expr {1.0 / $rp}] [expr {$::omega * $cp}] $band 50]
            dict create load $load candidate $name corner tt power_dbm [string range $name 3 end] \
                rp_ohm $rp cp_f $cp shunt_h [dict get $section shunt_h] series_f [dict get $section series_f]
        }
    }
    try {
        uplevel 1 $script
    } finally {
        rename tandem::match::screened {}
        rename tandem::match::exact {}
        rename saved_screened tandem::match::screened
        rename saved_exact tandem::match::exact
    }
}

# A target inside the span is reached by the three fine grids without a
# walk, and one at 24 kohm, beyond the span, by walks along Rp: the coarse
# step in Rp is 7.9 %, and the third fine grid's 0.48 %, so Rp is held to
# 0.5 % and Cp, whose third step is 0.07 %, to 0.2 %. The count is the
# exact L-sections, the coarse grid and 81 a fine grid: three without a
# walk, five with the two walks the second target took.
foreach {name rp walked} {match-44 10330 0 match-45 24000 1} {
    test $name "the fine grids close on the best point, Rp $rp ohm" -body {
        set ::rp $rp
        with_screen_stub {
            lassign [tandem::match::candidates {} 1meg {} $band] candidates rows
            set best [tandem::match::best $candidates $rows]
            set walks [llength [lsearch -all -regexp [lmap c $candidates {dict get $c candidate}] {^f.\.[1-9]}]]
            list [expr {abs([dict get $best rp_ohm] / $rp - 1.0) < 0.005}] \
                [expr {abs([dict get $best cp_f] / 0.1315e-12 - 1.0) < 0.002}] \
                [string match f3.* [dict get $best candidate]] [expr {$walks > 0}] \
                [llength $candidates] [llength $rows]
        }
    } -result [dict get {0 {1 1 1 0 414 414} 1 {1 1 1 1 576 576}} $walked]
}

# ---------------------------------------------------------------- picks
proc parts {name shunt series} {
    dict create candidate $name shunt_h $shunt series_f $series
}

test match-30 {the best screened candidates are picked by least margin, in both orders} -body {
    set candidates [list [parts a 80e-9 0.2e-12] [parts b 90e-9 0.25e-12] [parts c 85e-9 0.22e-12]]
    set leasts [dict create a 0.5 b 1.5 c -0.3]
    list [tandem::match::pick $candidates $leasts 2 0.02] \
        [tandem::match::pick [lreverse $candidates] [dict create c -0.3 b 1.5 a 0.5] 2 0.02] \
        [tandem::match::pick $candidates [dict create a 0.5 b 0.4999 c -0.3] 1 0.02]
} -result {{b a} {b a} a}

test match-31 {a candidate within the spacing of a picked one in both parts is passed over} -body {
    set candidates [list [parts a 80e-9 0.2e-12] [parts b 80.8e-9 0.203e-12] [parts c 80.8e-9 0.21e-12]]
    tandem::match::pick $candidates [dict create a 1.0 b 0.9 c 0.8] 2 0.02
} -result {a c}

test match-32 {equal margins are picked in name order, whatever the order given} -body {
    set candidates [list [parts b 80e-9 0.2e-12] [parts a 90e-9 0.25e-12]]
    list [tandem::match::pick $candidates [dict create b 1.0 a 1.0] 1 0.02] \
        [tandem::match::pick $candidates [dict create a 1.0 b 1.0] 1 0.02] \
        [failure {tandem::match::pick $candidates [dict create z 2.0] 1 0.02}]
} -result {a a {match: the screened candidate z has no parts}}

# ---------------------------------------------------------------- choice
# Rows of the row table: load candidate corner form ... margin at index 10.
proc choice_row {candidate corner margin {form available}} {
    list 1meg $candidate $corner $form 40 -18 14 -26 -12 -24 $margin 15 30000
}

# tt-21 is least at ff_hot (0.5), grid-03-04 at ff_hot (0.8) and ss_cold-18
# at ss_cold (-0.2), so grid-03-04 has the largest least margin.
test match-33 {the least margin over three corners picks the candidate, in both row orders} -body {
    set rows [list [choice_row tt-21 tt 3.0] [choice_row tt-21 ff_hot 0.5] [choice_row tt-21 ss_cold 2.0] \
                  [choice_row grid-03-04 tt 1.0] [choice_row grid-03-04 ff_hot 0.8] \
                  [choice_row grid-03-04 ss_cold 0.9] \
                  [choice_row ss_cold-18 tt 4.0] [choice_row ss_cold-18 ff_hot 4.0] \
                  [choice_row ss_cold-18 ss_cold -0.2]]
    list [tandem::match::choose $rows] [tandem::match::choose [lreverse $rows]]
} -result {{1meg {grid-03-04 0.8}} {1meg {grid-03-04 0.8}}}

test match-34 {a candidate whose least margin is just below another's is not chosen, in both orders} -body {
    set rows [list [choice_row a tt 0.8] [choice_row a ff_hot 2.0] \
                  [choice_row b tt 0.7999] [choice_row b ff_hot 3.0]]
    list [tandem::match::choose $rows] [tandem::match::choose [lreverse $rows]]
} -result {{1meg {a 0.8}} {1meg {a 0.8}}}

test match-35 {delivered-form rows take no part in the choice} -body {
    tandem::match::choose [list [choice_row tt-21 tt 2.0] [choice_row delivered tt 9.0 delivered]]
} -result {1meg {tt-21 2.0}}

test match-36 {a candidate with a sweep that did not converge is not chosen} -body {
    tandem::match::choose [list [choice_row tt-21 tt 3.0] [choice_row tt-21 ff_hot none] \
                               [choice_row tt-18 tt 0.2] [choice_row tt-18 ff_hot 0.1]]
} -result {1meg {tt-18 0.1}}

test match-37 {no converged candidate, no available rows and a garbled margin fail} -body {
    list [failure {tandem::match::choose [list [choice_row tt-21 tt none]]}] \
        [failure {tandem::match::choose [list [choice_row delivered tt 1.0 delivered]]}] \
        [failure {tandem::match::choose [list [choice_row tt-21 tt 1,5]]}]
} -result {{match: no candidate of load 1meg converged at every corner} {match: no available-form rows to choose from} {match: the margin '1,5' of 1meg through tt-21 is not a number}}

test match-38 {a choice short of every corner's rows says by how much} -body {
    tandem::match::report [dict create 1meg {grid-03-04 -0.25} 500k {tt-21 1.5}]
} -result {match: load 1meg through grid-03-04, least margin -0.25, short of every corner's rows by 0.25
match: load 500k through tt-21, least margin 1.5}

# The least margin of a corner: 40 % against 30 % is 10 points, 12.5 dB
# against 12 dB is 0.5 dB, and 1 V reached at -20 dBm against -18 dBm is
# 2 dB, so 0.5; a peak of 29.9 % is 0.1 points short.
test match-39 {the least margin in each row's units, just past a limit} -body {
    set limits [tandem::limits::rows signoff/rectifier.limits.toml]
    list [format %.4g [tandem::match::margin $limits 40 12.5 -20]] \
        [format %.4g [tandem::match::margin $limits 29.9 14 -20]] \
        [format %.4g [tandem::match::margin $limits 40 14 -17.5]]
} -result {0.5 -0.1 -0.5}

# ---------------------------------------------------------------- match file corners
test match-40 {a grid point reads with power none, and a grid point with a power fails} -body {
    set text [tandem::read_file $folder/round_trip.tcl]
    tandem::write_file $folder/grid.tcl [string map {"corner tt         power_dbm -18 " "corner grid       power_dbm none "} $text]
    tandem::write_file $folder/grid_power.tcl [string map {"corner tt         power_dbm -18 " "corner grid       power_dbm -18 "} $text]
    set match [tandem::match::parse $folder/grid.tcl]
    list [dict get $match loads schematic 1meg corner] [dict get $match loads schematic 1meg power_dbm] \
        [failure {tandem::match::parse $folder/grid_power.tcl}]
} -result {grid none {build/tests/match/grid_power.tcl:19: key load 1meg power_dbm: a grid point has power none, not -18}}

test match-41 {a match naming a corner the design lacks, or no corner, fails with one line} -body {
    set design [tandem::design::read designs/rect915_1meg.tcl]
    list [failure {tandem::match::corner_of [tandem::match::parse $cases/corner_nokit.tcl] schematic 1meg $design}] \
        [failure {tandem::match::corner_of [tandem::match::parse $cases/no_corner.tcl] schematic 1meg $design}] \
        [dict get [tandem::match::corner_of [tandem::match::parse $cases/corner_nokit.tcl] schematic 500k $design] corner]
} -result {{tests/cases/match/corner_nokit.tcl: load 1meg in view schematic: corner nokit is not a corner of the design (tt, ss_cold, ff_hot) nor grid} {tests/cases/match/no_corner.tcl:7: key load 1meg: field corner is missing} tt}

# ---------------------------------------------------------------- views
# The round trip's 500k line is given again in the extracted view with
# another shunt inductor: each view keeps its own, in both orders of the
# lines. A view the file lacks and a view of another name fail.
test match-46 {one load in two views reads as two matches, and an unknown or absent view fails} -body {
    set text [tandem::read_file $folder/round_trip.tcl]
    set line [lsearch -inline -regexp [split $text \n] {^load 500k}]
    set other [string map {"view schematic" "view extracted" "shunt_h 8.747e-08" "shunt_h 7.1e-08"} $line]
    tandem::write_file $folder/views.tcl "$text$other\n"
    tandem::write_file $folder/views_first.tcl [string map [list $line "$other\n$line"] $text]
    tandem::write_file $folder/view_bad.tcl [string map {"view schematic" "view layout"} $text]
    set results {}
    foreach path [list $folder/views.tcl $folder/views_first.tcl] {
        set match [tandem::match::parse $path]
        lappend results [dict get [tandem::match::for_load $match schematic 500k $band] shunt_h] \
            [dict get [tandem::match::for_load $match extracted 500k $band] shunt_h] \
            [failure {tandem::match::for_load $match extracted 1meg $band}]
    }
    lappend results [failure {tandem::match::parse $folder/view_bad.tcl}] \
        [failure {tandem::match::for_load [tandem::match::parse $folder/round_trip.tcl] extracted 1meg $band}]
} -result {8.747e-08 7.1e-08 {build/tests/match/views.tcl: no load 1meg in view extracted (500k)} 8.747e-08 7.1e-08 {build/tests/match/views_first.tcl: no load 1meg in view extracted (500k)} {build/tests/match/view_bad.tcl:19: key load 1meg view: 'layout' is not one of schematic, extracted} {build/tests/match/round_trip.tcl: no load in view extracted (schematic only)}}

# A netlist that places leaf cells is the schematic, one of kit devices
# only is extracted; both kinds in one rectifier, none, and a missing file
# fail.
test match-47 {the view of a rectifier netlist} -body {
    set schematic ".subckt rectifier rf out vss\nXC1_1 n1 rf mim_unit\nXM1_1 vss g1 n1 vss rect_stage_n\n.ends rectifier\n"
    set extracted "* rectifier, extracted by Magic\n.subckt rectifier rf out vss\nX0 n3 g3 n2 n3 sky130_fd_pr__pfet_01v8_lvt ad=2.6 w=5 l=0.5\nX1 n1 rf sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03\nC0 n1 vss 1e-15\n.ends\n"
    set mixed ".subckt rectifier rf out vss\nX0 n3 g3 n2 n3 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5\nXC1_1 n1 rf mim_unit\n.ends\n"
    set other ".subckt mim_unit top bottom\nXC top bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11\n.ends\n"
    set results {}
    foreach {name text} [list schematic $schematic extracted "$other$extracted" mixed $mixed other $other] {
        tandem::write_file $folder/view_$name.spice $text
        lappend results [list [catch {tandem::match::view_of $folder/view_$name.spice} message] $message]
    }
    lappend results [list [catch {tandem::match::view_of $folder/view_none.spice} message] $message]
} -result {{0 schematic} {0 extracted} {1 {match: build/tests/match/view_mixed.spice: the rectifier places both leaf cells and kit devices, so its view is unknown}} {1 {match: build/tests/match/view_other.spice: no instance in a subcircuit rectifier, so its view is unknown}} {1 {match: build/tests/match/view_none.spice: cannot read the netlist}}}

# ---------------------------------------------------------------- staleness
# The committed schematic tables as a fixture: every choice is a grid
# point, so each corner takes the delivered level nearest its confirmed
# peak (tt -19.34 dBm between -19.91 and -18, 500k -16.24 between -18 and
# -16.03), with the delivered table's G and B there.
test match-48 {the staleness check's points from the tables} -body {
    tandem::match::stale_points [tandem::design::read designs/rect915_1meg.tcl] designs/rect915_1meg
} -result {{1meg tt -19.91 6.081e-05 0.0007455} {1meg ss_cold -17.95 5.667e-05 0.0007267} {1meg ff_hot -21 9.653e-05 0.0008118} {500k tt -16.03 0.0001204 0.000769} {300k tt -13.5 0.0001891 0.0007977}}

test match-49 {a solved admittance 1.9 % off the table holds and 2.1 % off fails, in G and B and both signs} -body {
    set results {}
    foreach share {0.019 -0.019 0.021 -0.021} {
        foreach which {0 1} {
            set solved [list 1e-4 8e-4]
            lset solved $which [expr {[lindex $solved $which] * (1.0 + $share)}]
            lappend results [failure {tandem::match::stale_judge 1meg tt -18 {1e-4 8e-4} $solved}]
        }
    }
    lappend results [failure {tandem::match::stale_judge 1meg tt -18 {1e-4 8e-4} {none 8e-4}}]
} -result {{no failure} {no failure} {no failure} {no failure} {match: at tt the extracted G of 1meg at -18 dBm is +2.10 % off the committed table, past 2 %, so the layout has moved since the extracted match sweep: rerun it (make extract, then make match-sweep VIEW=extracted)} {match: at tt the extracted B of 1meg at -18 dBm is +2.10 % off the committed table, past 2 %, so the layout has moved since the extracted match sweep: rerun it (make extract, then make match-sweep VIEW=extracted)} {match: at tt the extracted G of 1meg at -18 dBm is -2.10 % off the committed table, past 2 %, so the layout has moved since the extracted match sweep: rerun it (make extract, then make match-sweep VIEW=extracted)} {match: at tt the extracted B of 1meg at -18 dBm is -2.10 % off the committed table, past 2 %, so the layout has moved since the extracted match sweep: rerun it (make extract, then make match-sweep VIEW=extracted)} {match: the G of 1meg at tt and -18 dBm is 'none' against '1e-4', not two numbers}}

test match-50 {the layout commit of the extracted tables: named, missing, absent and garbled} -body {
    set results {}
    foreach {name text} {
        named    "# the layout the tables were swept on\nlayout 98b7c50\n"
        absent   "# no commit\n"
        garbled  "layout 98b7c50 and more\n"
        twice    "layout 98b7c50\nlayout 1234567\n"
    } {
        file mkdir $folder/layout_$name
        tandem::write_file $folder/layout_$name/layout.txt $text
        lappend results [failure {tandem::match::layout_commit $folder/layout_$name}]
    }
    lappend results [failure {tandem::match::layout_commit $folder/layout_none}] \
        [tandem::match::layout_commit $folder/layout_named]
} -result {{no failure} {match: build/tests/match/layout_absent/layout.txt names no layout commit} {match: build/tests/match/layout_garbled/layout.txt:1: not one line 'layout COMMIT'} {match: build/tests/match/layout_twice/layout.txt:2: not one line 'layout COMMIT'} {match: build/tests/match/layout_none/layout.txt is missing, so the extracted tables name no layout} 98b7c50}

# The committed schematic tables copied without the delivered table, and
# with a garbled G in it.
test match-51 {the staleness check's points from a missing or garbled delivered table fail with one line} -body {
    set design [tandem::design::read designs/rect915_1meg.tcl]
    set results {}
    foreach name {missing garbled} {
        file mkdir $folder/stale_$name
        foreach table {rows candidates delivered} {
            file copy -force designs/rect915_1meg/match_$table.tsv $folder/stale_$name/match_$table.tsv
        }
    }
    file delete $folder/stale_missing/match_delivered.tsv
    set text [tandem::read_file $folder/stale_garbled/match_delivered.tsv]
    tandem::write_file $folder/stale_garbled/match_delivered.tsv [string map {"\t4.017e-05\t" "\t4.0l7e-05\t"} $text]
    foreach name {missing garbled} {
        lappend results [failure {tandem::match::stale_points $design $folder/stale_$name}]
    }
    set results
} -result {{build/tests/match/stale_missing/match_delivered.tsv: cannot read the match point table} {build/tests/match/stale_garbled/match_delivered.tsv:9: g_s '4.0l7e-05' is not a number}}

# ---------------------------------------------------------------- sweep process
test match-42 {a sweep process with a missing or garbled spec stops with one line} -body {
    set folder [scratch match_row]
    tandem::write_file $folder/garbled.tcl "\{1meg tt\n"
    tandem::write_file $folder/corner.tcl "{1meg ss_hot {}}\n"
    lmap name {none garbled corner} {
        run [list [info nameofexecutable] bin/tandem-sizer match --row $folder/$name.tcl --build $folder]
    }
} -result {{1 {tandem-sizer: match: build/tests/match_row/none.tcl: cannot read the sweep spec}} {1 {tandem-sizer: match: build/tests/match_row/garbled.tcl: not one spec of load, corner and candidate}} {1 {tandem-sizer: match: build/tests/match_row/corner.tcl: not one spec of load, corner and candidate}}}

test match-43 {an unknown stage, or a stage without the sweep, stops with one line} -body {
    list [run [list [info nameofexecutable] bin/tandem-sizer match --sweep --stage nostage --build build/tests/match_stage]] \
        [run [list [info nameofexecutable] bin/tandem-sizer match --stage screen --build build/tests/match_stage]]
} -result {{1 {tandem-sizer: match: unknown stage nostage (delivered, screen, confirm)}} {1 {tandem-sizer: match: --stage needs --sweep}}}

# The default design at 1 MOhm takes both stretch loads at tt; a design at
# 500 kOhm, a stretch load itself, judges it at its own corners once, and a
# design at 300 kOhm likewise.
test match-52 {each load once with its corners, a stretch load that is the design's own at every corner} -body {
    set design [tandem::design::read designs/rect915_1meg.tcl]
    set results [list [tandem::match::loads $design]]
    foreach ohms {500e3 300e3} {
        dict set design rload_ohm $ohms
        lappend results [tandem::match::loads $design]
    }
    set results
} -result {{1meg {tt ss_cold ff_hot} 500k tt 300k tt} {500k {tt ss_cold ff_hot} 300k tt} {300k {tt ss_cold ff_hot} 500k tt}}

cleanupTests
