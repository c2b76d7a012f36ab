* rect_stage_p_l050  rectifying pfet_01v8_lvt unit of 0.5 um length
* ============================================================================
* rect_stage_p_l050.spice   rectifying pfet_01v8_lvt unit, W 5 L 0.5
* ============================================================================
.subckt rect_stage_p_l050 anode cathode gate well
XM1 cathode gate anode well sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
.ends rect_stage_p_l050
