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

load 1meg    view schematic  candidate f3.0-07-08  corner grid       power_dbm none       rp_ohm 1.473e+04  cp_f 1.339e-13  shunt_h 8.998e-08  series_f 2.03e-13   timepoints 0
load 500k    view schematic  candidate f1.0-03-02  corner grid       power_dbm none       rp_ohm 1.619e+04  cp_f 1.351e-13  shunt_h 9.221e-08  series_f 1.936e-13  timepoints 0
load 300k    view schematic  candidate f1.0-05-00  corner grid       power_dbm none       rp_ohm 1.031e+04  cp_f 1.383e-13  shunt_h 7.963e-08  series_f 2.428e-13  timepoints 0
load 1meg    view extracted  candidate f1.0-08-05  corner grid       power_dbm none       rp_ohm 1.028e+04  cp_f 7.897e-13  shunt_h 2.932e-08  series_f 2.433e-13  timepoints 0
load 500k    view extracted  candidate f2.0-00-01  corner grid       power_dbm none       rp_ohm 1.823e+04  cp_f 8.005e-13  shunt_h 3.08e-08   series_f 1.824e-13  timepoints 0
load 300k    view extracted  candidate f1.0-04-04  corner grid       power_dbm none       rp_ohm 1.225e+04  cp_f 8.037e-13  shunt_h 2.95e-08   series_f 2.227e-13  timepoints 0
