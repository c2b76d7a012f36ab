* div_seg  diode-connected divider segment
* ============================================================================
* div_seg.spice   diode-connected pfet_01v8_lvt segment, W 0.42 L 1
* ============================================================================
.subckt div_seg top bottom
XM1 bottom bottom top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends div_seg
