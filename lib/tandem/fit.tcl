# ============================================================================
# fit.tcl   n and Vth of each device flavour at a corner
# ============================================================================
# Each flavour is swept in weak inversion at its leaf cell unit size with
# |Vds| = 0.2 V and the bulk on the source, the bias of a divider's top
# element near half the threshold. n is the slope of ln(Id) against |Vgs|
# and Vth the intercept with the prefactor of equation (1).

namespace eval tandem::fit {
    variable flavours {
        pfet      {model sky130_fd_pr__pfet_01v8_lvt unit div_seg      sign -1}
        nfet      {model sky130_fd_pr__nfet_01v8_lvt unit rect_stage_n sign 1}
        pfet_long {model sky130_fd_pr__pfet_01v8_lvt unit div_seg_long sign -1}
    }
    variable vds       0.2
    variable sweep     {-0.8 0.6 0.005}
    variable tolerance 0.02
    variable least     5
    variable floor     1e-14
    variable epsilon0  8.8541878128e-12
    variable params    {u0 ute tnom toxe epsrox}
}

# ---------------------------------------------------------------- deck
# ngspice's default gmin and abstol (1e-12 S, 1 pA) exceed the weak-inversion
# currents at ss_cold, so both are lowered well below them.
proc tandem::fit::body {flavour w l} {
    variable flavours
    variable vds
    variable sweep
    variable params
    set sign [dict get $flavours $flavour sign]
    set model [dict get $flavours $flavour model]
    lassign $sweep low high step
    set instance m.xm1.m$model
    return [join [list \
        ".option gmin=1e-18 abstol=1e-18" \
        "Vdrain drain 0 [expr {$sign * $vds}]" \
        "Vgate gate 0 0" \
        "Vsource source 0 0" \
        "XM1 drain gate source 0 $model w=$w l=$l" \
        ".control" \
        "showmod $instance : $params" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc Vgate [expr {$sign * $low}] [expr {$sign * $high}] [expr {$sign * $step}]" \
        "wrdata sweep.dat i(Vsource)" \
        ".endc"] \n]
}

# The model card of the bin that the instance uses, as showmod prints it.
proc tandem::fit::model_parameters {log} {
    variable params
    set result [tandem::ngspice::named $log $params {^\s*(\S+)\s+(\S+)\s*$} "model parameter "]
    dict for {name value} $result {
        if {$name ne "ute" && $value <= 0} {
            tandem::fail "model parameter $name is $value, not above zero"
        }
    }
    return $result
}

# mu is BSIM4's low-field mobility u0 at the corner temperature by its power
# law in ute, and Cox is epsrox e0 / toxe. Vth absorbs any error of this
# prefactor, because the fit and every use of equation (1) share it.
proc tandem::fit::mobility {model temp} {
    variable epsilon0
    set kelvin [expr {$temp + $tandem::equation1::kelvin}]
    dict with model {
        return [list [expr {$u0 * pow($kelvin / $tnom, $ute)}] [expr {$epsrox * $epsilon0 / $toxe}]]
    }
}

# ---------------------------------------------------------------- fit
# SAMPLES are {|Vgs| |Id|} pairs in either order. The weak-inversion stretch
# is the run of points around the steepest slope whose local n stays within
# TOLERANCE of the least, where moderate inversion raises it. Currents below
# FLOOR are left out: no divider runs there, and the model's exponential goes
# on far below any current that matters.
proc tandem::fit::weak_inversion {samples temp mu cox w l} {
    variable tolerance
    variable least
    variable floor
    set vt [tandem::equation1::thermal_voltage $temp]

    set points {}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            tandem::fail "fit: sample '$sample' is not a gate voltage and a current"
        }
        lassign $sample v i
        if {![tandem::number $v] || ![tandem::number $i]} {
            tandem::fail "fit: sample '$sample' is not numeric"
        }
        if {$i <= 0} {
            tandem::fail "fit: current $i A at $v V is not above zero"
        }
        if {$i >= $floor} {
            lappend points [list [expr {double($v)}] [expr {log($i)}]]
        }
    }
    set points [lsort -real -index 0 $points]
    set count [llength $points]
    if {$count < $least} {
        tandem::fail "fit: $count samples of $floor A or more, at least $least needed"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $points $k 0] == [lindex $points $k-1 0]} {
            tandem::fail "fit: two samples at [format %g [lindex $points $k 0]] V"
        }
    }

    # local n from central differences
    set local {}
    lappend local Inf
    for {set k 1} {$k < $count - 1} {incr k} {
        lassign [lindex $points $k-1] v0 y0
        lassign [lindex $points $k+1] v1 y1
        set slope [expr {($y1 - $y0) / ($v1 - $v0)}]
        lappend local [expr {$slope > 0 ? 1.0 / ($slope * $vt) : Inf}]
    }
    lappend local Inf

    set best 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $local $k] < [lindex $local $best]} {
            set best $k
        }
    }
    set bound [expr {(1.0 + $tolerance) * [lindex $local $best]}]
    if {[lindex $local $best] == Inf} {
        tandem::fail "fit: the current never rises with the gate voltage"
    }
    set first $best
    while {$first > 0 && [lindex $local $first-1] <= $bound} {
        incr first -1
    }
    set last $best
    while {$last < $count - 1 && [lindex $local $last+1] <= $bound} {
        incr last
    }
    set used [expr {$last - $first + 1}]
    if {$used < $least} {
        tandem::fail "fit: the weak-inversion stretch has $used points, at least $least needed"
    }

    # least squares of ln(Id) on |Vgs|
    set sv 0.0; set sy 0.0; set svv 0.0; set svy 0.0
    foreach point [lrange $points $first $last] {
        lassign $point v y
        set sv [expr {$sv + $v}]
        set sy [expr {$sy + $y}]
        set svv [expr {$svv + $v * $v}]
        set svy [expr {$svy + $v * $y}]
    }
    set slope [expr {($used * $svy - $sv * $sy) / ($used * $svv - $sv * $sv)}]
    set intercept [expr {($sy - $slope * $sv) / $used}]
    set n [expr {1.0 / ($slope * $vt)}]

    set device [dict create n $n vth 0.0 mu $mu cox $cox w $w l $l]
    set prefactor [tandem::equation1::prefactor $device $temp]
    dict set device vth [expr {(log($prefactor) - $intercept) / $slope}]
    dict set device low [lindex $points $first 0]
    dict set device high [lindex $points $last 0]
    dict set device points $used
    return $device
}

# ---------------------------------------------------------------- step
proc tandem::fit::runs {design corner build} {
    variable flavours
    set settings [dict get $design corners $corner]
    set header [tandem::ngspice::header [dict get $design library] $settings]
    set runs {}
    foreach flavour [dict keys $flavours] {
        set unit [dict get $design units [dict get $flavours $flavour unit]]
        lappend runs [dict create \
            name fit/$corner/$flavour \
            folder [file join $build runs fit $corner $flavour] \
            title "fit_$flavour  weak-inversion sweep at $corner" \
            header $header \
            temp [dict get $settings temp] \
            body [body $flavour [dict get $unit w] [dict get $unit l]] \
            values {} \
            tables sweep.dat]
    }
    return $runs
}

proc tandem::fit::result {design corner flavour run} {
    variable flavours
    set temp [dict get $design corners $corner temp]
    set unit [dict get $design units [dict get $flavours $flavour unit]]
    set where "run fit/$corner/$flavour ([tandem::shown [dict get $run folder]])"
    if {[catch {
        lassign [mobility [model_parameters [dict get $run log]] $temp] mu cox
        set samples {}
        foreach row [dict get $run tables sweep.dat rows] {
            lassign $row gate current
            lappend samples [list [expr {[dict get $flavours $flavour sign] * $gate}] [expr {abs($current)}]]
        }
        set device [weak_inversion $samples $temp $mu $cox [dict get $unit w] [dict get $unit l]]
    } message options]} {
        if {[dict get $options -errorcode] eq "TANDEM"} {
            tandem::fail "$where: $message"
        }
        return -options $options $message
    }
    return $device
}

proc tandem::fit::record {design corner devices} {
    variable flavours
    set lines [list \
        "# [string repeat = 76]" \
        "# $corner.tcl   device fit at $corner, written by tandem-sizer fit" \
        "# [string repeat = 76]" \
        "# Generated from [dict get $design path]. mu is u0 of the kit" \
        "# model bin at the corner temperature (power law in ute), cox is" \
        "# epsrox e0 / toxe of the same bin, and window is the |Vgs| stretch fitted." \
        "" \
        [format "%-13s %s" design [dict get $design name]] \
        [format "%-13s %s" corner $corner] \
        [format "%-13s %s" temp [dict get $design corners $corner temp]]]
    foreach flavour [dict keys $flavours] {
        set device [dict get $devices $flavour]
        lappend lines ""
        lappend lines [format "%-13s %s" ${flavour}_unit [dict get $flavours $flavour unit]]
        foreach field {w l n vth mu cox} {
            lappend lines [format "%-13s %s" ${flavour}_$field [tandem::sig4 [dict get $device $field]]]
        }
        lappend lines [format "%-13s %s %s" ${flavour}_window \
                           [tandem::sig4 [dict get $device low]] [tandem::sig4 [dict get $device high]]]
        lappend lines [format "%-13s %s" ${flavour}_points [dict get $device points]]
    }
    return [join $lines \n]\n
}

# Fits every flavour at each corner, writes each corner's record, and
# returns the devices as a dict by corner and flavour.
proc tandem::fit::devices {design corners build jobs} {
    variable flavours
    set runs {}
    foreach corner $corners {
        lappend runs {*}[runs $design $corner $build]
    }
    set results [tandem::ngspice::run_all $runs $jobs]

    set fitted [dict create]
    foreach corner $corners {
        set devices [dict create]
        foreach flavour [dict keys $flavours] {
            set run [dict get $results fit/$corner/$flavour]
            dict set devices $flavour [result $design $corner $flavour $run]
        }
        set path [file join $build fit [dict get $design name] $corner.tcl]
        tandem::write_file $path [record $design $corner $devices]
        puts stderr "fit $corner: [tandem::shown $path]"
        dict set fitted $corner $devices
    }
    return $fitted
}

proc tandem::fit::main {design corners build jobs} {
    variable flavours
    set corners [tandem::corners $design $corners]
    set fitted [devices $design $corners $build $jobs]
    foreach corner $corners {
        set prefix [expr {[llength $corners] > 1 ? "$corner." : ""}]
        foreach flavour [dict keys $flavours] {
            foreach field {n vth} {
                puts "$prefix${flavour}_$field = [tandem::sig4 [dict get $fitted $corner $flavour $field]]"
            }
        }
    }
}
