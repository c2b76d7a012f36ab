# ============================================================================
# rect_stage_n.tcl   rectifying nfet_01v8_lvt unit, W 2.25 L 0.35
# ============================================================================

# device
rect ndiff         0.00   0.00   0.52   2.25
rect nfetlvt       0.52   0.00   0.87   2.25
rect ndiff         0.87   0.00   1.39   2.25
rect poly          0.52  -0.13   0.87   0.00
rect poly          0.52   2.25   0.87   2.90

# source and drain straps
rect ndiffc        0.17   0.10   0.34   2.15
rect ndiffc        1.05   0.10   1.22   2.15
rect locali        0.17   0.02   0.34   2.23
rect locali        1.05   0.02   1.22   2.23
rect viali         0.17   0.10   0.34   2.15
rect viali         1.05   0.10   1.22   2.15
rect metal1        0.14   0.04   0.37   2.21
rect metal1        1.02   0.04   1.25   2.21

# gate contact
rect polycont      0.61   2.65   0.78   2.82
rect locali        0.53   2.65   0.86   2.82
rect viali         0.61   2.65   0.78   2.82
rect metal1        0.52   2.59   0.87   2.88

# substrate tap
rect psubdiff      0.00  -0.85   1.39  -0.41
rect psubdiffcont  0.12  -0.715  1.27  -0.545
rect locali        0.04  -0.715  1.35  -0.545
rect viali         0.12  -0.715  1.27  -0.545
rect metal1        0.09  -0.775  1.30  -0.485

# pins
pin anode    metal1   0.14   1.00   0.37   1.20  1
pin cathode  metal1   1.02   1.00   1.25   1.20  2
pin gate     metal1   0.52   2.59   0.87   2.88  3
pin sub      metal1   0.09  -0.775  1.30  -0.485 4
