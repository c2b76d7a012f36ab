# ============================================================================
# study.test   PCE window, optimum pick, band and study table
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set cases tests/cases/study

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc window {pairs} {
    set result [tandem::study::window $pairs]
    foreach key {low high width} {
        if {[dict get $result $key] ne ""} {
            dict set result $key [format %.4g [dict get $result $key]]
        }
    }
    return $result
}

# A column as table rows, from {level pce} pairs.
proc column {value pairs} {
    set rows {}
    foreach pair $pairs {
        lassign $pair level pce
        lappend rows [list $level 1.0 $pce 0.5 3 1000]
    }
    return [list $value $rows]
}

# ---------------------------------------------------------------- window
# 15 % is crossed between -28 dBm (10 %) and -26 dBm (20 %), at -27 dBm, and
# between -4 dBm (20 %) and -2 dBm (10 %), at -3 dBm.
set curve {{-30 5} {-28 10} {-26 20} {-24 30} {-20 45} {-10 52} {-6 40} {-4 20} {-2 10}}

test study-1 {window edges interpolated in dB, rising sweep} -body {
    dict filter [window $curve] key low high width low_end high_end peak peak_dbm
} -result {width 24 low -27 high -3 low_end 0 high_end 0 peak 52 peak_dbm -10}

test study-2 {window edges interpolated in dB, falling sweep} -body {
    dict filter [window [lreverse $curve]] key low high width low_end high_end peak peak_dbm
} -result {width 24 low -27 high -3 low_end 0 high_end 0 peak 52 peak_dbm -10}

test study-3 {a point at exactly 15 % is in the window, one at 14.99 % is not} -body {
    set at [window {{-30 15} {-28 30} {-26 10}}]
    set below [tandem::study::window {{-30 14.99} {-28 30} {-26 10}}]
    list [dict get $at low] [dict get $at low_end] [expr {[dict get $below low] > -30}] \
        [dict get $below low_end]
} -result {-30 1 1 0}

test study-4 {a window on both grid ends and a peak at the end are flagged} -body {
    dict filter [window {{-26 20} {-20 40} {-2 70}}] key low_end high_end peak peak_dbm peak_end width
} -result {width 24 low_end 1 high_end 1 peak 70 peak_dbm -2 peak_end 1}

test study-5 {of two pieces the wider is the window, either piece first} -body {
    set narrow_first [window {{-30 20} {-28 10} {-26 20} {-20 20} {-18 10}}]
    set wide_first [window {{-30 20} {-24 20} {-22 10} {-20 20} {-18 10}}]
    list [dict get $narrow_first low] [dict get $narrow_first high] \
        [dict get $wide_first low] [dict get $wide_first high]
} -result {-27 -19 -30 -23}

test study-6 {a curve never at 15 % has no window} -body {
    dict get [window {{-30 5} {-20 14} {-10 12}}] width
} -result 0

test study-7 {a garbled row fails} -body {
    failure {tandem::study::window {{-30 5} {-20 fourteen}}}
} -result {study: row '-20 fourteen' is not a power and a PCE}

test study-8 {one point is too few for a window} -body {
    failure {tandem::study::window {{-30 5}}}
} -result {study: 1 points, at least 2 needed for a window}

# ---------------------------------------------------------------- pick
set narrow [column 0.1 {{-24 10} {-22 20} {-12 60} {-4 20} {-2 10}}]
set wide [column 0.2 {{-28 10} {-26 20} {-12 50} {-4 20} {-2 10}}]

test study-9 {the wider window wins, in both orders} -body {
    list [dict get [tandem::study::pick [list $narrow $wide]] value] \
        [dict get [tandem::study::pick [list $wide $narrow]] value]
} -result {0.2 0.2}

test study-10 {equal windows go to the higher peak, in both orders} -body {
    set low [column 0.1 {{-28 10} {-26 20} {-12 50} {-4 20} {-2 10}}]
    set high [column 0.15 {{-28 10} {-26 20} {-12 55} {-4 20} {-2 10}}]
    list [dict get [tandem::study::pick [list $low $high]] value] \
        [dict get [tandem::study::pick [list $high $low]] value]
} -result {0.15 0.15}

# ---------------------------------------------------------------- band
# Peaks 40, 44, 47, 46, 43, 38 at 0 to 0.25 V: 45 % is crossed at
# 0.1 - 2 x 0.05 / 3 = 0.06667 and at 0.15 + 1 x 0.05 / 3 = 0.1667.
proc peaks {values} {
    set columns {}
    foreach {value peak} $values {
        lappend columns [column $value [list {-30 10} [list -10 $peak] {-2 12}]]
    }
    return $columns
}
set peaks {0 40 0.05 44 0.1 47 0.15 46 0.2 43 0.25 38}

test study-11 {the band within 2 points of the best peak, columns in order} -body {
    set band [tandem::study::band [peaks $peaks]]
    list [format %.4g [dict get $band low]] [format %.4g [dict get $band high]] [dict get $band best]
} -result {0.06667 0.1667 0.1}

test study-12 {the same band from columns in reverse order} -body {
    set band [tandem::study::band [lreverse [peaks $peaks]]]
    list [format %.4g [dict get $band low]] [format %.4g [dict get $band high]] [dict get $band best]
} -result {0.06667 0.1667 0.1}

test study-13 {a band that reaches the end of the sweep is flagged} -body {
    set band [tandem::study::band [peaks {0 47 0.05 46 0.1 40}]]
    list [dict get $band low] [dict get $band low_end] [dict get $band high_end]
} -result {0 1 0}

# ---------------------------------------------------------------- table
test study-14 {a garbled table value fails with its line} -body {
    failure {tandem::study::read_table $cases/garbled.tsv}
} -result "$cases/garbled.tsv:4: pce_pct 'forty' is not a number"

test study-15 {a table with another header fails} -body {
    failure {tandem::study::read_table $cases/header.tsv}
} -result "$cases/header.tsv:1: the header is not corner, stage, vcomp, vcomp1, pin_dbm, vout_v, pce_pct, amp_v, iterations, timepoints"

test study-16 {a short row fails} -body {
    failure {tandem::study::read_table $cases/short.tsv}
} -result "$cases/short.tsv:2: 9 fields, 10 needed"

test study-17 {an unknown stage fails} -body {
    failure {tandem::study::read_table $cases/stage.tsv}
} -result "$cases/stage.tsv:2: stage nmos is not pmos or m1"

test study-18 {a missing table fails} -body {
    failure {tandem::study::read_table $cases/nothere.tsv}
} -result "$cases/nothere.tsv: cannot read the study table"

# ---------------------------------------------------------------- record
test study-19 {the committed record is read by section, corner and field} -body {
    set record [tandem::record::parse designs/rect915_1meg/record.tcl]
    list [lsort [dict keys [dict get $record study]]] [llength [dict get $record study ff_hot vcomp_band]] \
        [tandem::number [lindex [dict get $record study ss_cold vcomp] 0]]
} -result {{ff_hot ss_cold tt} 3 1}

test study-20 {a record line without a value fails with its line} -body {
    failure {tandem::record::parse $cases/record_short.tcl}
} -result "$cases/record_short.tcl:1: not a record line"

# Two nodes and the drive, solved at -13 dBm and the step before. Down 4 dB
# from drives of 0.3 and 0.2 V the line through the two holds (drive 0.1 V);
# down 8 dB from 0.5 and 0.2 V it gives -0.1 V, and the start is the solved
# state scaled by the square root of the power ratio, 10^(-8/20) = 0.3981.
test study-21 {the next point's start is the line through two points while its drive stays above zero} -body {
    set line [tandem::study::guess {1.0 2.0 0.2} {1.5 2.5 0.3} 1 2]
    set scaled [tandem::study::guess {1.0 2.0 0.2} {1.5 2.5 0.5} [expr {10 ** (-2.1)}] [expr {10 ** (-1.3)}]]
    list [lmap item $line {format %.4f $item}] [lmap item $scaled {format %.4f $item}]
} -result {{0.5000 1.5000 0.1000} {0.3981 0.7962 0.0796}}

# A line that brings the drive to zero is not above it and takes the scaled
# start (power ratio 0.25, scale 0.5); one that leaves 1 mV holds.
test study-22 {a line that brings the drive to zero or just above it} -body {
    set zero [tandem::study::guess {1.0 2.0 0.2} {1.5 2.5 0.4} 0.25 1.0]
    set above [tandem::study::guess {1.0 2.0 0.2} {1.5 2.5 0.399} 0.25 1.0]
    list [lmap item $zero {format %.4f $item}] [lmap item $above {format %.4f $item}]
} -result {{0.5000 1.0000 0.1000} {0.5000 1.5000 0.0010}}

test study-23 {a start from states of unequal length fails} -body {
    failure {tandem::study::guess {1.0 2.0 0.2} {1.5 0.4} 1 2}
} -result {study: a start from states of 3 and 2 values}

cleanupTests
