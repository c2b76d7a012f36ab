# ============================================================================
# short.tcl   the default design on coarse grids, for the flow test
# ============================================================================
# Read as data by tandem-sizer, one key and its values a line.

# ---------------------------------------------------------------- band and load
kit           sky130A
band_hz       915e6
rload_ohm     1e6
pin_low_dbm   -20
pin_high_dbm  -5

# ---------------------------------------------------------------- corners
corner  tt       process tt  temp 27   res typical  cap typical
corner  ss_cold  process ss  temp -40  res high     cap high
corner  ff_hot   process ff  temp 85   res low      cap low

# ---------------------------------------------------------------- leaf cell units
unit  rect_stage_p   w 5      l 0.35
unit  rect_stage_n   w 2.25   l 0.35
unit  div_seg        w 0.42   l 1
unit  div_seg_stack  w 0.42   l 1
unit  div_seg_long   w 0.42   l 8
unit  mim_unit       w 11.03  l 11.03

# ---------------------------------------------------------------- grids
# 5 dB power steps from -15 dBm up to -5 and down to -30 (on to -35 while
# PCE holds 15 %), low enough for the limiter's lower bound to find the
# chain's PCE crossing 35 %; compensation steps of 0.2 and 0.1 V; one
# coarse step each side of M1's tracked value; two chains.
grid study_start_dbm   -15
grid study_top_dbm     -5
grid study_bottom_dbm  -30
grid study_floor_dbm   -35
grid study_step_db     5
grid study_coarse_v    0.2
grid study_fine_v      0.1
grid study_m1_reach    1
grid chain_pmos_units  8 16
grid chain_pmos_l      0.5
grid chain_nmos_units  1
grid chain_mim_units   8
