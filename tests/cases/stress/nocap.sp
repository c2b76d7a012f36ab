* nocap   a transistor and no MIM capacitor
XM1 b g a a sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
Cwire a 0 1p
