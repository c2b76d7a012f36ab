# ============================================================================
# segment.tcl   well, device and source tap of a divider segment
# ============================================================================
# Sourced by div_seg.tcl and div_seg_stack.tcl, which add the drain and gate.

# well
rect nwell        -0.93  -0.21   2.22   0.63

# device
rect pdiff         0.00   0.00   0.52   0.42
rect pfetlvt       0.52   0.00   1.52   0.42
rect pdiff         1.52   0.00   2.04   0.42
rect poly          0.52  -0.13   1.52   0.00
rect poly          0.52   0.42   1.52   1.00

# well tap tied to the source
rect nsubdiff     -0.75  -0.01  -0.31   0.43
rect nsubdiffcont -0.615  0.125 -0.445  0.295
rect pdiffc        0.175  0.125  0.345  0.295
rect locali       -0.695  0.125  0.425  0.295
rect viali         0.175  0.125  0.345  0.295
rect metal1        0.145 -0.03   0.375  0.45
