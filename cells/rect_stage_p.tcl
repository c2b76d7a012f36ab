# ============================================================================
# rect_stage_p.tcl   rectifying pfet_01v8_lvt unit, W 5 L 0.35
# ============================================================================

set length 0.35
source [file join [file dirname [info script]] stage_p.tcl]
