# ============================================================================
# no_corner.tcl   match file whose 1 MOhm parts name no corner
# ============================================================================

band_hz      915000000
source_ohm   50
load 1meg    view schematic  candidate tt-18  power_dbm -18  rp_ohm 1.259e+04  cp_f 1.271e-13  shunt_h 8.746e-08  series_f 2.197e-13  timepoints 3724
load 500k    view schematic  candidate tt-21  corner tt  power_dbm -21  rp_ohm 1.484e+04  cp_f 1.33e-13  shunt_h 9.042e-08  series_f 2.023e-13  timepoints 15288
load 300k    view schematic  candidate tt-18  corner tt  power_dbm -18  rp_ohm 8870  cp_f 1.367e-13  shunt_h 7.617e-08  series_f 2.619e-13  timepoints 25872
