# ============================================================================
# segment.tcl   well, device and source tap of a divider segment
# ============================================================================
# Sourced by div_seg.tcl, div_seg_stack.tcl and div_seg_long.tcl, which add
# the drain and gate and may set length (default 1). The drain side moves
# out with the gate.

if {![info exists length]} {
    set length 1
}

proc right {x} { expr {$x + $::length - 1} }
set centre [expr {0.52 + $length / 2.0}]
proc gate {half} { list [expr {$::centre - $half}] [expr {$::centre + $half}] }

# well
rect nwell        -0.93  -0.21   [right 2.22]  0.63

# device
rect pdiff         0.00   0.00   0.52          0.42
rect pfetlvt       0.52   0.00   [right 1.52]  0.42
rect pdiff  [right 1.52]  0.00   [right 2.04]  0.42
rect poly          0.52  -0.13   [right 1.52]  0.00
rect poly          0.52   0.42   [right 1.52]  1.00

# well tap tied to the source
rect nsubdiff     -0.75  -0.01  -0.31   0.43
rect nsubdiffcont -0.615  0.125 -0.445  0.295
rect pdiffc        0.175  0.125  0.345  0.295
rect locali       -0.695  0.125  0.425  0.295
rect viali         0.175  0.125  0.345  0.295
rect metal1        0.145 -0.03   0.375  0.45
