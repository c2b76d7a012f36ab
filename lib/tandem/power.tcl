# ============================================================================
# power.tcl   input and load power, and conversion efficiency
# ============================================================================
# Two forms of PCE are used. The available form divides the DC load power by
# the available power of the 50 ohm source behind a fixed off-chip match. The
# delivered form divides it by the power the chain takes at the fundamental,
# which an ideal lossless match retuned at each point would deliver in full.
# Both powers are measured over the last period of a steady-state trial.

namespace eval tandem::power {
    variable source_ohm 50.0
}

proc tandem::power::watts {dbm} {
    return [expr {1e-3 * pow(10.0, $dbm / 10.0)}]
}

proc tandem::power::dbm {watts} {
    if {$watts <= 0} {
        tandem::fail "power: $watts W has no level in dBm"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# The available power of a source of open-circuit peak AMPLITUDE.
proc tandem::power::available {amplitude {resistance ""}} {
    variable source_ohm
    if {$resistance eq ""} {
        set resistance $source_ohm
    }
    return [expr {$amplitude * $amplitude / (8.0 * $resistance)}]
}

# The open-circuit peak amplitude that makes WATTS available.
proc tandem::power::amplitude {watts {resistance ""}} {
    variable source_ohm
    if {$resistance eq ""} {
        set resistance $source_ohm
    }
    return [expr {sqrt(8.0 * $resistance * $watts)}]
}

proc tandem::power::pce {load input} {
    if {$input <= 0} {
        tandem::fail "power: no PCE for an input power of $input W"
    }
    return [expr {100.0 * $load / $input}]
}
