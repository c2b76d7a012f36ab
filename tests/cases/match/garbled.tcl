# ============================================================================
# garbled.tcl   match file with an unbalanced brace
# ============================================================================

band_hz      915000000
source_ohm   50
load 1meg    view schematic  candidate tt-18  corner tt  power_dbm -18  rp_ohm {5000  cp_f 2e-13  shunt_h 5.54e-08  series_f 3.496e-13  timepoints 3430
