# ============================================================================
# rect_stage_p.tcl   rectifying pfet_01v8_lvt unit, W 5 L 0.35
# ============================================================================

# well
rect nwell        -0.18  -1.03   1.57   5.18

# device
rect pdiff         0.00   0.00   0.52   5.00
rect pfetlvt       0.52   0.00   0.87   5.00
rect pdiff         0.87   0.00   1.39   5.00
rect poly          0.52  -0.13   0.87   0.00
rect poly          0.52   5.00   0.87   5.65

# source and drain straps
rect pdiffc        0.17   0.10   0.34   4.90
rect pdiffc        1.05   0.10   1.22   4.90
rect locali        0.17   0.02   0.34   4.98
rect locali        1.05   0.02   1.22   4.98
rect viali         0.17   0.10   0.34   4.90
rect viali         1.05   0.10   1.22   4.90
rect metal1        0.14   0.04   0.37   4.96
rect metal1        1.02   0.04   1.25   4.96

# gate contact
rect polycont      0.61   5.40   0.78   5.57
rect locali        0.53   5.40   0.86   5.57
rect viali         0.61   5.40   0.78   5.57
rect metal1        0.52   5.34   0.87   5.63

# well tap
rect nsubdiff      0.00  -0.85   1.39  -0.41
rect nsubdiffcont  0.12  -0.715  1.27  -0.545
rect locali        0.04  -0.715  1.35  -0.545
rect viali         0.12  -0.715  1.27  -0.545
rect metal1        0.09  -0.775  1.30  -0.485

# pins
pin anode    metal1   0.14   2.40   0.37   2.60  1
pin cathode  metal1   1.02   2.40   1.25   2.60  2
pin gate     metal1   0.52   5.34   0.87   5.63  3
pin well     metal1   0.09  -0.775  1.30  -0.485 4
