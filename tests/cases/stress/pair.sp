* pair   one MIM capacitor, one transistor inside a subcircuit, one wire cap
.subckt unit top bottom gate
XM1 bottom gate top top sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends unit
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xu a c g unit
Cwire d 0 10f
