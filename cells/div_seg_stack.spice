* div_seg_stack  divider segment with its gate brought out
* ============================================================================
* div_seg_stack.spice   pfet_01v8_lvt segment for shared-gate stacks
* ============================================================================
.subckt div_seg_stack top bottom gate
XM1 bottom gate top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends div_seg_stack
