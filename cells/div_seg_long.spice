* div_seg_long  long divider segment with its gate brought out
* ============================================================================
* div_seg_long.spice   pfet_01v8_lvt segment, W 0.42 L 8
* ============================================================================
.subckt div_seg_long top bottom gate
XM1 bottom gate top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
.ends div_seg_long
