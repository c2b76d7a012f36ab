# ============================================================================
# source_75.tcl   match file for a 75 ohm source
# ============================================================================

band_hz      915000000
source_ohm   75
load 1meg    view schematic  candidate tt-18  corner tt  power_dbm -18  rp_ohm 5000  cp_f 2e-13  shunt_h 6.278e-08  series_f 2.862e-13  timepoints 3430
