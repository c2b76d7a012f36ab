# ============================================================================
# lim_stage_p.tcl   limiter pfet_01v8 unit, W 5 L 0.5
# ============================================================================

set length 0.5
set device pfet
source [file join [file dirname [info script]] stage_p.tcl]
