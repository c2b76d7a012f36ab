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

# A load's dict as the match step writes it.
proc with_run {match power timepoints} {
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
            if {[dict get $match loads $load $field] != [tandem::sig4 [dict get $values $field]]} {
                set same 0
            }
        }
    }
    list [dict get $match band_hz] [dict get $match source_ohm] [dict keys [dict get $match loads]] $same \
        [regexp -line {^# Written by tandem-sizer match -j 2\.$} [tandem::read_file $path]]
} -result {915000000 50 {1meg 500k} 1 1}

test match-8 {the four-digit parts still match within 1 %} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    set results {}
    foreach load {1meg 500k} {
        lassign [tandem::match::input_impedance [tandem::match::for_load $match $load $band] $band] R X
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
test match-14 {a key given twice, a load given twice and a part of zero fail} -body {
    set text [tandem::read_file $folder/round_trip.tcl]
    set results {}
    foreach {from to} {
        "source_ohm   50\n"   "source_ohm   50\nsource_ohm   50\n"
        "load 500k "          "load 1meg "
        "cp_f 2e-13 "         "cp_f 0 "
        "band_hz "            "# band_hz "
    } {
        tandem::write_file $folder/changed.tcl [string map [list $from $to] $text]
        lappend results [failure {tandem::match::parse $folder/changed.tcl}]
    }
    set results
} -result {{build/tests/match/changed.tcl:12: key source_ohm: given twice} {build/tests/match/changed.tcl:14: key load 1meg: given twice} {build/tests/match/changed.tcl:13: key load 1meg cp_f: 0 is not above zero} {build/tests/match/changed.tcl: key band_hz is missing}}

# ---------------------------------------------------------------- one load
test match-15 {a load is found by its value} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    list [dict get [tandem::match::for_load $match 1e6 $band] shunt_h] \
        [dict get [tandem::match::for_load $match 500K $band] shunt_h]
} -result {5.54e-08 8.747e-08}

test match-16 {a 75 ohm source fails} -body {
    failure {tandem::match::for_load [tandem::match::parse $cases/source_75.tcl] 1meg $band}
} -result {tests/cases/match/source_75.tcl: key source_ohm: the match is for a 75 ohm source, but the specification's PCE is for a 50 ohm source}

test match-17 {a load the file lacks fails and names those it has} -body {
    failure {tandem::match::for_load [tandem::match::parse $folder/round_trip.tcl] 300k $band}
} -result {build/tests/match/round_trip.tcl: no load 300k (1meg, 500k)}

test match-18 {a file for another band fails} -body {
    failure {tandem::match::for_load [tandem::match::parse $folder/round_trip.tcl] 1meg 868e6}
} -result {build/tests/match/round_trip.tcl: key band_hz: the match is for 915000000 Hz, not the band 868e6 Hz}

test match-19 {a band 1 ppm away still holds} -body {
    set match [tandem::match::parse $folder/round_trip.tcl]
    list [dict get [tandem::match::for_load $match 1meg [expr {$band * (1 + 0.9e-6)}]] rp_ohm] \
        [failure {tandem::match::for_load $match 1meg [expr {$band * (1 + 1.1e-6)}]}]
} -result {5000 {build/tests/match/round_trip.tcl: key band_hz: the match is for 915000000 Hz, not the band 915001006.5 Hz}}

# ---------------------------------------------------------------- SPICE values
test match-20 {SPICE values in ohm} -body {
    lmap text {1meg 1MEG 500k 300k 1e6 50 2.2k} {tandem::match::ohms $text}
} -result {1000000.0 1000000.0 500000.0 300000.0 1000000.0 50.0 2200.0}

test match-21 {a garbled SPICE value fails} -body {
    list [failure {tandem::match::ohms 1megx}] [failure {tandem::match::ohms k}]
} -result {{match: load '1megx' is not a SPICE value} {match: load 'k' is not a SPICE value}}


# ---------------------------------------------------------------- choice
# Rows of the row table: load power corner form ... margin at index 10.
proc choice_row {power corner margin {form available}} {
    list 1meg $power $corner $form 40 -18 14 -26 -12 -24 $margin 15 30000
}

test match-22 {the least margin over corners picks the power, in both row orders} -body {
    set rows [list [choice_row -21 tt 3.0] [choice_row -21 ff_hot 0.5] \
                  [choice_row -18 tt 1.0] [choice_row -18 ff_hot 0.8]]
    list [tandem::match::choose $rows] [tandem::match::choose [lreverse $rows]]
} -result {{1meg {-18 0.8}} {1meg {-18 0.8}}}

test match-23 {delivered-form rows take no part in the choice} -body {
    tandem::match::choose [list [choice_row -21 tt 2.0] [choice_row 0 tt 9.0 delivered]]
} -result {1meg {-21 2.0}}

test match-24 {a power with a sweep that did not converge is not chosen} -body {
    tandem::match::choose [list [choice_row -21 tt 3.0] [choice_row -21 ff_hot none] \
                               [choice_row -18 tt 0.2] [choice_row -18 ff_hot 0.1]]
} -result {1meg {-18 0.1}}

test match-25 {no converged power, no available rows and a garbled margin fail} -body {
    list [failure {tandem::match::choose [list [choice_row -21 tt none]]}] \
        [failure {tandem::match::choose [list [choice_row 0 tt 1.0 delivered]]}] \
        [failure {tandem::match::choose [list [choice_row -21 tt 1,5]]}]
} -result {{match: no candidate of load 1meg converged at every corner} {match: no available-form rows to choose from} {match: the margin '1,5' of 1meg at -21 dBm is not a number}}

# The least margin of a corner: 40 % against 30 % is 10 points, 12.5 dB
# against 12 dB is 0.5 dB, and 1 V reached at -20 dBm against -18 dBm is
# 2 dB, so 0.5; a peak of 29.9 % is 0.1 points short.
test match-26 {the least margin in each row's units, just past a limit} -body {
    set limits [tandem::limits::rows signoff/rectifier.limits.toml]
    list [format %.4g [tandem::match::margin $limits 40 12.5 -20]] \
        [format %.4g [tandem::match::margin $limits 29.9 14 -20]] \
        [format %.4g [tandem::match::margin $limits 40 14 -17.5]]
} -result {0.5 -0.1 -0.5}


# ---------------------------------------------------------------- sweep process
test match-27 {a sweep process with a missing or garbled row stops with one line} -body {
    set folder [scratch match_row]
    tandem::write_file $folder/garbled.tcl "\{1meg -18\n"
    tandem::write_file $folder/corner.tcl "{1meg -18 ss_hot {}}\n"
    lmap name {none garbled corner} {
        run [list [info nameofexecutable] bin/tandem-sizer match --row $folder/$name.tcl --build $folder]
    }
} -result {{1 {tandem-sizer: match: build/tests/match_row/none.tcl: cannot read the sweep row}} {1 {tandem-sizer: match: build/tests/match_row/garbled.tcl: not one row of load, power, corner and match}} {1 {tandem-sizer: match: build/tests/match_row/corner.tcl: not one row of load, power, corner and match}}}

cleanupTests
