# ============================================================================
# match.tcl   input match of rect915_1meg
# ============================================================================
# Written by tandem-sizer match.
# Read as data. An L-section of a series capacitor at the source and a
# shunt inductor at the rectifier, per load: the candidate of the match
# sweep's tables with the largest least row margin over the load's
# corners. Corner and power name the rectifier's admittance that the
# parts were rebuilt from, or corner grid and power none a point of the
# grid, whose Rp and Cp are those its parts match exactly. View names
# the netlist the admittances came from: schematic, the netlist of the
# record, or extracted, the layout's as signoff extracts it. Power in
# dBm, Rp in ohm, Cp and the series capacitor in F, the shunt inductor
# in H. Timepoints count those of the run that gave Rp and Cp.

band_hz      915000000
source_ohm   50

load 1meg    view schematic  candidate f3.0-02-01  corner grid       power_dbm none       rp_ohm 1.409e+04  cp_f 1.346e-13  shunt_h 8.862e-08  series_f 2.076e-13  timepoints 0
load 500k    view schematic  candidate f1.0-02-02  corner grid       power_dbm none       rp_ohm 1.576e+04  cp_f 1.351e-13  shunt_h 9.146e-08  series_f 1.963e-13  timepoints 0
load 300k    view schematic  candidate f1.0-05-01  corner grid       power_dbm none       rp_ohm 1.028e+04  cp_f 1.383e-13  shunt_h 7.955e-08  series_f 2.432e-13  timepoints 0
load 1meg    view extracted  candidate f3.0-07-04  corner grid       power_dbm none       rp_ohm 9130       cp_f 7.853e-13  shunt_h 2.904e-08  series_f 2.581e-13  timepoints 0
load 500k    view extracted  candidate f2.0-00-02  corner grid       power_dbm none       rp_ohm 1.81e+04   cp_f 7.966e-13  shunt_h 3.09e-08   series_f 1.831e-13  timepoints 0
load 300k    view extracted  candidate f1.0-04-04  corner grid       power_dbm none       rp_ohm 1.219e+04  cp_f 7.997e-13  shunt_h 2.96e-08   series_f 2.232e-13  timepoints 0
