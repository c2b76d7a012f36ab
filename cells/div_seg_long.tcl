# ============================================================================
# div_seg_long.tcl   divider pfet_01v8_lvt with its gate brought out, L 8
# ============================================================================

set length 8

# well, device and source tap
source [file join [file dirname [info script]] segment.tcl]

# drain
rect pdiffc  [right 1.695]  0.125  [right 1.865]  0.295
rect locali  [right 1.695]  0.045  [right 1.865]  0.375
rect viali   [right 1.695]  0.125  [right 1.865]  0.295
rect metal1  [right 1.665] -0.03   [right 1.895]  0.45

# gate contact
lassign [gate 0.085] x1 x2
rect polycont  $x1  0.75  $x2  0.92
rect viali     $x1  0.75  $x2  0.92
lassign [gate 0.165] x1 x2
rect locali    $x1  0.75  $x2  0.92
lassign [gate 0.175] x1 x2
rect metal1    $x1  0.69  $x2  0.98

# pins
pin top     metal1         0.145  -0.03          0.375  0.45  1
pin bottom  metal1  [right 1.665] -0.03   [right 1.895] 0.45  2
pin gate    metal1  $x1            0.69   $x2           0.98  3
