# ============================================================================
# match.tcl   input match of rect915_1meg
# ============================================================================
# Written by tandem-sizer match.
# Read as data. An L-section of a series capacitor at the source and a
# shunt inductor at the rectifier, per load. Power in dBm, Rp in ohm,
# Cp and the series capacitor in F, the shunt inductor in H. Timepoints
# count those of the run that gave Rp and Cp.

band_hz      915000000
source_ohm   50

load 1meg    power_dbm -15        rp_ohm 7612       cp_f 1.299e-13  shunt_h 7.363e-08  series_f 2.829e-13  timepoints 98
load 500k    power_dbm -21        rp_ohm 1.484e+04  cp_f 1.33e-13   shunt_h 9.042e-08  series_f 2.023e-13  timepoints 98
load 300k    power_dbm -18        rp_ohm 8870       cp_f 1.367e-13  shunt_h 7.617e-08  series_f 2.619e-13  timepoints 98
