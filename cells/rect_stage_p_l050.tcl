# ============================================================================
# rect_stage_p_l050.tcl   rectifying pfet_01v8_lvt unit, W 5 L 0.5
# ============================================================================

set length 0.5
source [file join [file dirname [info script]] stage_p.tcl]
