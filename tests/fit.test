# ============================================================================
# fit.test   weak-inversion fit of n and Vth
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [scratch fit]
set cases tests/cases/fit
set vt [tandem::equation1::thermal_voltage 27]
set mu 0.0017
set cox 8.163e-3

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc fit {samples} {
    if {[catch {tandem::fit::weak_inversion $samples 27 $::mu $::cox 0.42 1} result]} {
        return $result
    }
    return $result
}

# Samples of equation (1) from -0.4 to 0.6 V in 5 mV steps.
proc synthetic {n vth} {
    set device [dict create n $n vth $vth mu $::mu cox $::cox w 0.42 l 1]
    set samples {}
    for {set k 0} {$k <= 200} {incr k} {
        set v [expr {-0.4 + 0.005 * $k}]
        lappend samples [list $v [tandem::equation1::current $device 27 $v]]
    }
    return $samples
}

# A curve built from straight pieces of ln(Id), each given by its n, one
# 5 mV step a piece, starting at 1 pA.
proc pieces {args} {
    set v 0.0
    set y [expr {log(1e-12)}]
    set samples [list [list $v [expr {exp($y)}]]]
    foreach {count n} $args {
        for {set k 0} {$k < $count} {incr k} {
            set v [expr {$v + 0.005}]
            set y [expr {$y + 0.005 / ($n * $::vt)}]
            lappend samples [list $v [expr {exp($y)}]]
        }
    }
    return $samples
}

# ---------------------------------------------------------------- synthetic curves
test fit-1 {n and Vth of equation (1), rising sweep} -body {
    set device [fit [synthetic 1.45 0.31]]
    list [near [dict get $device n] 1.45 0.01] [near [dict get $device vth] 0.31 0.01]
} -result {1 1}

test fit-2 {n and Vth of equation (1), falling sweep} -body {
    set device [fit [lreverse [synthetic 1.38 0.55]]]
    list [near [dict get $device n] 1.38 0.01] [near [dict get $device vth] 0.55 0.01]
} -result {1 1}

# EKV's ln^2(1 + exp(x)) has equation (1) in weak inversion and bends into
# moderate inversion near Vth, which the stretch must leave out.
test fit-3 {n and Vth of a curve into moderate inversion} -body {
    set device [dict create n 1.45 vth 0.31 mu $mu cox $cox w 0.42 l 1]
    set specific [tandem::equation1::prefactor $device 27]
    set samples {}
    for {set k 0} {$k <= 200} {incr k} {
        set v [expr {-0.4 + 0.005 * $k}]
        set x [expr {($v - 0.31) / (2 * 1.45 * $vt)}]
        lappend samples [list $v [expr {$specific * log(1 + exp($x)) ** 2}]]
    }
    set fitted [fit $samples]
    list [near [dict get $fitted n] 1.45 0.01] [near [dict get $fitted vth] 0.31 0.01] \
        [expr {[dict get $fitted high] < 0.31}]
} -result {1 1 1}

# ---------------------------------------------------------------- limits
test fit-4 {a point 1.9 % above the least n is in the stretch} -body {
    set edge [expr {1.4 / (2.0 / 1.019 - 1.0)}]
    set device [fit [pieces 3 4.2 6 1.4 1 $edge 3 4.2]]
    list [format %.3f [dict get $device low]] [format %.3f [dict get $device high]] [near [dict get $device n] 1.4 1e-9]
} -result {0.020 0.045 1}

test fit-5 {a point 2.1 % above the least n is not} -body {
    set edge [expr {1.4 / (2.0 / 1.021 - 1.0)}]
    set device [fit [pieces 3 4.2 6 1.4 1 $edge 3 4.2]]
    list [format %.3f [dict get $device low]] [format %.3f [dict get $device high]] [near [dict get $device n] 1.4 1e-9]
} -result {0.020 0.040 1}

test fit-6 {a stretch of five points is fitted} -body {
    dict get [fit [pieces 3 4.2 6 1.4 3 4.2]] points
} -result 5

test fit-7 {a stretch of four points fails} -body {
    fit [pieces 3 4.2 5 1.4 3 4.2]
} -result {fit: the weak-inversion stretch has 4 points, at least 5 needed}

test fit-8 {the steeper stretch wins when it comes first} -body {
    set device [fit [pieces 3 4.2 6 1.4 3 4.2 6 1.6 3 4.2]]
    list [near [dict get $device n] 1.4 1e-9] [format %.3f [dict get $device low]]
} -result {1 0.020}

test fit-9 {the steeper stretch wins when it comes last} -body {
    set device [fit [pieces 3 4.2 6 1.6 3 4.2 6 1.4 3 4.2]]
    list [near [dict get $device n] 1.4 1e-9] [format %.3f [dict get $device low]]
} -result {1 0.065}

# The curve is scaled so that its sample at -0.2 V sits exactly at the floor
# or just below it. The first kept sample has no central difference, so the
# stretch starts one step above it.
test fit-10 {a current at the floor is kept, one just below is left out} -body {
    set device [dict create n 1.45 vth 0.31 mu $mu cox $cox w 0.42 l 1]
    set base [tandem::equation1::current $device 27 -0.2]
    set result {}
    foreach target {1e-14 0.99e-14} {
        set scaled {}
        foreach sample [synthetic 1.45 0.31] {
            lassign $sample v i
            lappend scaled [list $v [expr {$i * $target / $base}]]
        }
        lappend result [format %.3f [dict get [fit $scaled] low]]
    }
    set result
} -result {-0.195 -0.190}

# ---------------------------------------------------------------- bad input
test fit-11 {a garbled current fails} -body {
    fit [linsert [synthetic 1.45 0.31] 10 {0.1 4.2e-1O}]
} -result {fit: sample '0.1 4.2e-1O' is not numeric}

test fit-12 {a current of zero fails} -body {
    fit [linsert [synthetic 1.45 0.31] 10 {0.1 0}]
} -result {fit: current 0 A at 0.1 V is not above zero}

test fit-13 {two samples at one voltage fail} -body {
    fit [linsert [synthetic 1.45 0.31] 10 [lindex [synthetic 1.45 0.31] 100]]
} -result {fit: two samples at 0.1 V}

test fit-14 {a sweep with too few currents above the floor fails} -body {
    fit {{0.1 1e-15} {0.2 1e-13} {0.3 1e-12}}
} -result {fit: 2 samples of 1e-14 A or more, at least 5 needed}

test fit-15 {a current that never rises fails} -body {
    fit {{0.1 1e-9} {0.2 1e-9} {0.3 1e-9} {0.4 1e-9} {0.5 1e-9} {0.6 1e-9}}
} -result {fit: the current never rises with the gate voltage}

# ---------------------------------------------------------------- model card
# u0 = 0.04, ute = -1.5, tnom = 300.15 K at -40 C: 0.04 x (233.15 / 300.15)^-1.5
# = 0.058427 m2/Vs. Cox = 3.9 x 8.8541878128e-12 / 4.148e-9 = 8.3248e-3 F/m2.
test fit-16 {mobility and oxide capacitance by hand} -body {
    lassign [tandem::fit::mobility {u0 0.04 ute -1.5 tnom 300.15 toxe 4.148e-9 epsrox 3.9} -40] mobility capacitance
    list [near $mobility 0.058427 1e-4] [near $capacitance 8.3248e-3 1e-4]
} -result {1 1}

proc showmod {name} {
    set handle [open $::cases/$name.txt r]
    set log [read $handle]
    close $handle
    list [catch {tandem::fit::model_parameters $log} result] $result
}

test fit-17 {the model card is read from showmod} -body {
    showmod showmod
} -result {0 {u0 0.0400377 ute -1.49234 tnom 303.15 toxe 4.148e-09 epsrox 3.9}}

test fit-18 {a garbled model parameter fails} -body {
    showmod showmod_garbled
} -result {1 {model parameter toxe has a garbled value '4.148e-O9'}}

test fit-19 {a missing model parameter fails} -body {
    showmod showmod_missing
} -result {1 {model parameter epsrox is missing from the output}}

test fit-20 {a mobility of zero fails, a negative ute does not} -body {
    showmod showmod_zero
} -result {1 {model parameter u0 is 0, not above zero}}

# ---------------------------------------------------------------- against ngspice
# Two operating points inside the fitted stretch give the slope and the
# intercept by hand: n = (V2 - V1) / (Vt ln(I2 / I1)) and
# Vth = V2 - n Vt ln(I2 / I0(n)), with mu and Cox of the record.
proc record {path} {
    set values [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+)\s+(\S.*)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $handle
    return $values
}

test fit-21 {the fit at tt against two ngspice operating points} -body {
    lassign [run [list [info nameofexecutable] bin/tandem-sizer fit --corner tt \
                      --build $folder/build]] code output
    set fitted [record $folder/build/fit/rect915_1meg/tt.tcl]

    set runs [file normalize $folder/two_points]
    file mkdir $runs
    set handle [open $runs/.spiceinit w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set deck [file normalize $cases/two_points.sp]
    set here [pwd]
    cd $runs
    lassign [run [list ngspice -b $deck] \
                 [list NGSPICE_INPUT_DIR $env(PDK_ROOT)/sky130A/libs.tech/combined]] status log
    cd $here
    set currents [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+_i\d) = (\S+)$} $line -> name value]} {
            dict set currents $name $value
        }
    }

    set result {}
    foreach flavour {pfet nfet} points {{-0.15 0.0} {0.0 0.2}} {
        lassign $points v1 v2
        lassign [dict get $fitted ${flavour}_window] low high
        set inside [expr {$low <= $v1 && $v2 <= $high}]
        set i1 [dict get $currents ${flavour}_i1]
        set i2 [dict get $currents ${flavour}_i2]
        set n [expr {($v2 - $v1) / ($vt * log($i2 / $i1))}]
        set device [dict create n $n vth 0 mu [dict get $fitted ${flavour}_mu] \
                        cox [dict get $fitted ${flavour}_cox] \
                        w [dict get $fitted ${flavour}_w] l [dict get $fitted ${flavour}_l]]
        set vth [expr {$v2 - $n * $vt * log($i2 / [tandem::equation1::prefactor $device 27])}]
        lappend result $flavour $inside [near [dict get $fitted ${flavour}_n] $n 0.02] \
            [near [dict get $fitted ${flavour}_vth] $vth 0.02]
    }
    list $code $status $result
} -result {0 0 {pfet 1 1 1 nfet 1 1 1}}

cleanupTests
