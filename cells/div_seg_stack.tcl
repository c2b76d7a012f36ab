# ============================================================================
# div_seg_stack.tcl   divider pfet_01v8_lvt with its gate brought out
# ============================================================================

# well, device and source tap
source [file join [file dirname [info script]] segment.tcl]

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
