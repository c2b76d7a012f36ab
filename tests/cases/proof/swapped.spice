* swapped  the gates of M2 and M3 swapped
* ============================================================================
* swapped.spice   M2 on g3 and M3 on g2
* ============================================================================
.subckt rect_stage_n anode cathode gate sub
XM1 anode gate cathode sub sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.35
.ends rect_stage_n
.subckt rect_stage_p anode cathode gate well
XM1 cathode gate anode well sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends rect_stage_p
.subckt rectifier rf out vss
XM1_1 vss n1 g1 vss rect_stage_n
XM1_2 vss n1 g1 vss rect_stage_n
XM2_1 n1 n2 g3 n2 rect_stage_p
XM2_2 n1 n2 g3 n2 rect_stage_p
XM3_1 n2 n3 g2 n3 rect_stage_p
XM4_1 n3 n4 g4 n4 rect_stage_p
XM5_1 n4 n5 g5 n5 rect_stage_p
XM6_1 n5 n6 g6 n6 rect_stage_p
XM7_1 n6 n7 n7 n7 rect_stage_p
XM8_1 n7 out out out rect_stage_p
.ends rectifier
