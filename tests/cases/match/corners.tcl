# ============================================================================
# corners.tcl   match file of an ff_hot point, a grid point and a tt point
# ============================================================================

band_hz      915000000
source_ohm   50
load 1meg    view schematic  candidate ff_hot-18  corner ff_hot  power_dbm -18  rp_ohm 7278  cp_f 1.39e-13  shunt_h 8.1e-08  series_f 2.9e-13  timepoints 5194
load 500k    view schematic  candidate fine-04-04  corner grid  power_dbm none  rp_ohm 1.2e+04  cp_f 1.3e-13  shunt_h 8.6e-08  series_f 2.2e-13  timepoints 0
load 300k    view schematic  candidate tt-18  corner tt  power_dbm -18  rp_ohm 8870  cp_f 1.367e-13  shunt_h 7.617e-08  series_f 2.619e-13  timepoints 25872
