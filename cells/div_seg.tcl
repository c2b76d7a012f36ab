# ============================================================================
# div_seg.tcl   diode-connected divider pfet_01v8_lvt, W 0.42 L 1
# ============================================================================

# well, device and source tap
source [file join [file dirname [info script]] segment.tcl]

# drain tied to the gate
rect pdiffc        1.695  0.125  1.865  0.295
rect polycont      1.20   0.75   1.37   0.92
rect locali        1.695  0.045  1.865  0.92
rect locali        1.12   0.75   1.865  0.92
rect viali         1.695  0.125  1.865  0.295
rect metal1        1.665 -0.03   1.895  0.45

# pins
pin top      metal1   0.145 -0.03   0.375  0.45   1
pin bottom   metal1   1.665 -0.03   1.895  0.45   2
