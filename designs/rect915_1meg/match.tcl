# ============================================================================
# match.tcl   input match of rect915_1meg
# ============================================================================
# Written by tandem-sizer match.
# Read as data. An L-section of a series capacitor at the source and a
# shunt inductor at the rectifier, per load: the candidate of the match
# sweep's tables with the largest least row margin over the load's
# corners. Corner and power name the rectifier's admittance that the
# parts were rebuilt from, or corner grid and power none a point of the
# grid, whose Rp and Cp are those its parts match exactly. Power in dBm,
# Rp in ohm, Cp and the series capacitor in F, the shunt inductor in H.
# Timepoints count those of the run that gave Rp and Cp.

band_hz      915000000
source_ohm   50

load 1meg    candidate f3.0-06-06  corner grid       power_dbm none       rp_ohm 1.214e+04  cp_f 1.328e-13  shunt_h 8.507e-08  series_f 2.237e-13  timepoints 0
load 500k    candidate f1.0-03-00  corner grid       power_dbm none       rp_ohm 1.606e+04  cp_f 1.323e-13  shunt_h 9.278e-08  series_f 1.944e-13  timepoints 0
load 300k    candidate f1.0-05-01  corner grid       power_dbm none       rp_ohm 1.024e+04  cp_f 1.355e-13  shunt_h 8.003e-08  series_f 2.437e-13  timepoints 0
