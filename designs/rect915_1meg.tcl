# ============================================================================
# rect915_1meg.tcl   default design, 915 MHz into 1 MOhm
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
