* rect_stage_p  rectifying pfet_01v8_lvt unit
* ============================================================================
* rect_stage_p.spice   rectifying pfet_01v8_lvt unit, W 5 L 0.35
* ============================================================================
.subckt rect_stage_p anode cathode gate well
XM1 cathode gate anode well sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends rect_stage_p
