# ============================================================================
# equation1.tcl   subthreshold current of equation (1) and its inverse
# ============================================================================
# I = 2 n mu Cox (W/L) Vt^2 exp((|Vgs| - Vth) / (n Vt)), with mu in m2/Vs,
# Cox in F/m2, W and L in one unit, temperature in degrees Celsius.

namespace eval tandem::equation1 {
    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
    variable kelvin     273.15
}

proc tandem::equation1::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($temp + $kelvin) / $charge}]
}

# The current at |Vgs| = Vth.
proc tandem::equation1::prefactor {device temp} {
    set vt [thermal_voltage $temp]
    dict with device {
        return [expr {2.0 * $n * $mu * $cox * $w / $l * $vt * $vt}]
    }
}

# The slope factor of the exponent.
proc tandem::equation1::slope {device} {
    return [dict get $device n]
}

proc tandem::equation1::current {device temp vgs} {
    set vt [thermal_voltage $temp]
    set n [slope $device]
    set vth [dict get $device vth]
    return [expr {[prefactor $device $temp] * exp(($vgs - $vth) / ($n * $vt))}]
}

# ---------------------------------------------------------------- all regions
# The interpolation of the EKV model with the prefactor and slope of
# equation (1): I = I0 (F(xf) - F(xr)) with F(x) = ln(1 + e^x)^2, xf =
# (|Vgs| - Vth) / (2 n Vt) and xr = xf - |Vds| / (2 Vt), for a device whose
# bulk sits on its source. In weak inversion F(x) is e^(2x), which gives
# equation (1) times (1 - exp(-|Vds| / Vt)).
proc tandem::equation1::all_region {device temp vgs vds} {
    set vt [thermal_voltage $temp]
    set forward [expr {($vgs - [dict get $device vth]) / (2.0 * [slope $device] * $vt)}]
    set reverse [expr {$forward - $vds / (2.0 * $vt)}]
    return [expr {[prefactor $device $temp] * ([softplus_squared $forward] - [softplus_squared $reverse])}]
}

# ln(1 + e^x) loses its digits in the 1 for x far below 0, so a series
# stands in there.
proc tandem::equation1::softplus_squared {x} {
    set value [lindex [softplus $x] 0]
    return [expr {$value * $value}]
}

# ln(1 + e^x) and its slope, the logistic function.
proc tandem::equation1::softplus {x} {
    if {$x > 30.0} {
        set tail [expr {exp(-$x)}]
        return [list [expr {$x + $tail}] [expr {1.0 / (1.0 + $tail)}]]
    }
    if {$x < -15.0} {
        set small [expr {exp($x)}]
        return [list [expr {$small * (1.0 - 0.5 * $small)}] [expr {$small / (1.0 + $small)}]]
    }
    set rise [expr {exp($x)}]
    return [list [expr {log(1.0 + $rise)}] [expr {$rise / (1.0 + $rise)}]]
}

# ---------------------------------------------------------------- slopes
# What the all-region form needs of a device at a temperature, computed
# once for many calls of tandem::equation1::terms.
proc tandem::equation1::constants {device temp} {
    set vt [thermal_voltage $temp]
    return [list [prefactor $device $temp] [dict get $device vth] \
                [expr {1.0 / (2.0 * [slope $device] * $vt)}] [expr {1.0 / (2.0 * $vt)}]]
}

# The all-region current at |Vgs| and |Vds| with its slopes in each, from
# CONSTANTS. dF/dx is 2 ln(1 + e^x) times the logistic function of x.
proc tandem::equation1::terms {constants vgs vds} {
    lassign $constants prefactor vth forward_scale reverse_scale
    set forward [expr {($vgs - $vth) * $forward_scale}]
    set reverse [expr {$forward - $vds * $reverse_scale}]
    lassign [softplus $forward] value_f logistic_f
    lassign [softplus $reverse] value_r logistic_r
    set slope_f [expr {2.0 * $value_f * $logistic_f}]
    set slope_r [expr {2.0 * $value_r * $logistic_r}]
    return [list [expr {$prefactor * ($value_f * $value_f - $value_r * $value_r)}] \
                [expr {$prefactor * $forward_scale * ($slope_f - $slope_r)}] \
                [expr {$prefactor * $reverse_scale * $slope_r}]]
}

proc tandem::equation1::gate_voltage {device temp current} {
    if {![tandem::number $current] || $current <= 0} {
        tandem::fail "equation (1): no gate voltage for a current of $current A"
    }
    set vt [thermal_voltage $temp]
    set n [slope $device]
    set vth [dict get $device vth]
    return [expr {$vth + $n * $vt * log($current / [prefactor $device $temp])}]
}
