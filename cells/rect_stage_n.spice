* rect_stage_n  rectifying nfet_01v8_lvt unit
* ============================================================================
* rect_stage_n.spice   rectifying nfet_01v8_lvt unit, W 2.25 L 0.35
* ============================================================================
.subckt rect_stage_n anode cathode gate sub
XM1 anode gate cathode sub sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.35
.ends rect_stage_n
