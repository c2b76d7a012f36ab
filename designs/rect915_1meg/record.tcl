# ============================================================================
# record.tcl   sizing record of rect915_1meg
# ============================================================================
# Written by tandem-sizer study from designs/rect915_1meg/study.tsv. Read as data.
# study lines: compensation in V, PCE in % (delivered form), power in dBm.
# A window edge or peak marked end lies on the end of the power grid.

study tt       vcomp         0.15
study tt       vcomp_band    0 0.09701 low_end
study tt       vcomp1        0.3901
study tt       vcomp1_band   0.1901 0.3316 low_end
study tt       peak_pct      72.9
study tt       peak_dbm      -4
study tt       window_db     31.15
study tt       window_dbm    -33.15 -2 high_end

study ss_cold  vcomp         0.3875
study ss_cold  vcomp_band    0 0.3666 low_end
study ss_cold  vcomp1        0.4864
study ss_cold  vcomp1_band   0.2614 0.4421 low_end
study ss_cold  peak_pct      75.94
study ss_cold  peak_dbm      -4
study ss_cold  window_db     28.98
study ss_cold  window_dbm    -30.98 -2 high_end

study ff_hot   vcomp         0
study ff_hot   vcomp_band    0 0.02195 low_end
study ff_hot   vcomp1        0.3413
study ff_hot   vcomp1_band   0.1913 0.2701 low_end
study ff_hot   peak_pct      66.77
study ff_hot   peak_dbm      -5
study ff_hot   window_db     31.61
study ff_hot   window_dbm    -33.61 -2 high_end
