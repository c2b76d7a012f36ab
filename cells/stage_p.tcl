# ============================================================================
# stage_p.tcl   rectifying pfet_01v8_lvt unit of any gate length
# ============================================================================
# Sourced by rect_stage_p.tcl, rect_stage_p_l050.tcl and lim_stage_p.tcl,
# which set length and may set the device layer. The drain side moves out
# with the gate, and the gate contact stays centred on the gate.

if {![info exists device]} {
    set device pfetlvt
}

proc right {x} { expr {$x + $::length - 0.35} }
set centre [expr {0.52 + $length / 2.0}]
proc gate {half} { list [expr {$::centre - $half}] [expr {$::centre + $half}] }

# well
rect nwell        -0.18  -1.03   [right 1.57]  5.18

# device
rect pdiff         0.00   0.00   0.52          5.00
rect $device       0.52   0.00   [right 0.87]  5.00
rect pdiff  [right 0.87]  0.00   [right 1.39]  5.00
rect poly          0.52  -0.13   [right 0.87]  0.00
rect poly          0.52   5.00   [right 0.87]  5.65

# source and drain straps
rect pdiffc        0.17   0.10   0.34          4.90
rect pdiffc [right 1.05]  0.10   [right 1.22]  4.90
rect locali        0.17   0.02   0.34          4.98
rect locali [right 1.05]  0.02   [right 1.22]  4.98
rect viali         0.17   0.10   0.34          4.90
rect viali  [right 1.05]  0.10   [right 1.22]  4.90
rect metal1        0.14   0.04   0.37          4.96
rect metal1 [right 1.02]  0.04   [right 1.25]  4.96

# gate contact
lassign [gate 0.085] x1 x2
rect polycont  $x1  5.40  $x2  5.57
lassign [gate 0.165] x1 x2
rect locali    $x1  5.40  $x2  5.57
lassign [gate 0.085] x1 x2
rect viali     $x1  5.40  $x2  5.57
lassign [gate 0.175] x1 x2
rect metal1    $x1  5.34  $x2  5.63

# well tap
rect nsubdiff      0.00  -0.85   [right 1.39] -0.41
rect nsubdiffcont  0.12  -0.715  [right 1.27] -0.545
rect locali        0.04  -0.715  [right 1.35] -0.545
rect viali         0.12  -0.715  [right 1.27] -0.545
rect metal1        0.09  -0.775  [right 1.30] -0.485

# pins
pin anode    metal1   0.14          2.40   0.37          2.60  1
pin cathode  metal1   [right 1.02]  2.40   [right 1.25]  2.60  2
pin gate     metal1   $x1           5.34   $x2           5.63  3
pin well     metal1   0.09         -0.775  [right 1.30] -0.485 4
