* mim_unit  one cap_mim_m3_1 unit
* ============================================================================
* mim_unit.spice   cap_mim_m3_1 unit, 11.03 by 11.03 um, 0.25 pF
* ============================================================================
.subckt mim_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends mim_unit
