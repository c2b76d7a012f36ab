* lim_stage_p  limiter pfet_01v8 unit
* ============================================================================
* lim_stage_p.spice   limiter pfet_01v8 unit, W 5 L 0.5
* ============================================================================
.subckt lim_stage_p anode cathode gate well
XM1 cathode gate anode well sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends lim_stage_p
