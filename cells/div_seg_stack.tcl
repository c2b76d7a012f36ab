# ============================================================================
# div_seg_stack.tcl   divider pfet_01v8_lvt with its gate brought out
# ============================================================================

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

# drain
rect pdiffc        1.695  0.125  1.865  0.295
rect locali        1.695  0.045  1.865  0.375
rect viali         1.695  0.125  1.865  0.295
rect metal1        1.665 -0.03   1.895  0.45

# gate contact
rect polycont      0.935  0.75   1.105  0.92
rect locali        0.855  0.75   1.185  0.92
rect viali         0.935  0.75   1.105  0.92
rect metal1        0.845  0.69   1.195  0.98

# pins
pin top      metal1   0.145 -0.03   0.375  0.45   1
pin bottom   metal1   1.665 -0.03   1.895  0.45   2
pin gate     metal1   0.845  0.69   1.195  0.98   3
