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

proc tandem::equation1::current {device temp vgs} {
    set vt [thermal_voltage $temp]
    set n [dict get $device n]
    set vth [dict get $device vth]
    return [expr {[prefactor $device $temp] * exp(($vgs - $vth) / ($n * $vt))}]
}

proc tandem::equation1::gate_voltage {device temp current} {
    if {![tandem::number $current] || $current <= 0} {
        tandem::fail "equation (1): no gate voltage for a current of $current A"
    }
    set vt [thermal_voltage $temp]
    set n [dict get $device n]
    set vth [dict get $device vth]
    return [expr {$vth + $n * $vt * log($current / [prefactor $device $temp])}]
}
