magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 -206 344 1036
<< pmos >>
rect 104 0 204 1000
<< pdiff >>
rect 0 980 104 1000
rect 0 20 34 980
rect 68 20 104 980
rect 0 0 104 20
rect 204 980 308 1000
rect 204 20 240 980
rect 274 20 308 980
rect 204 0 308 20
<< pdiffc >>
rect 34 20 68 980
rect 240 20 274 980
<< nsubdiff >>
rect 0 -109 308 -82
rect 0 -143 24 -109
rect 284 -143 308 -109
rect 0 -170 308 -143
<< nsubdiffcont >>
rect 24 -143 284 -109
<< poly >>
rect 104 1114 204 1130
rect 104 1080 137 1114
rect 171 1080 204 1114
rect 104 1000 204 1080
rect 104 -26 204 0
<< polycont >>
rect 137 1080 171 1114
<< locali >>
rect 121 1080 137 1114
rect 171 1080 187 1114
rect 34 980 68 996
rect 34 4 68 20
rect 240 980 274 996
rect 240 4 274 20
rect 8 -143 24 -109
rect 284 -143 300 -109
<< viali >>
rect 137 1080 171 1114
rect 34 20 68 980
rect 240 20 274 980
rect 24 -143 284 -109
<< metal1 >>
rect 119 1114 189 1126
rect 119 1080 137 1114
rect 171 1080 189 1114
rect 119 1068 189 1080
rect 28 980 74 992
rect 28 20 34 980
rect 68 20 74 980
rect 28 8 74 20
rect 234 980 280 992
rect 234 20 240 980
rect 274 20 280 980
rect 234 8 280 20
rect 18 -109 290 -97
rect 18 -143 24 -109
rect 284 -143 290 -109
rect 18 -155 290 -143
<< labels >>
rlabel metal1 28 480 74 520 0 anode
port 1 nsew
rlabel metal1 234 480 280 520 0 cathode
port 2 nsew
rlabel metal1 119 1068 189 1126 0 gate
port 3 nsew
rlabel metal1 18 -155 290 -97 0 well
port 4 nsew
<< properties >>
string generator cells/lim_stage_p.tcl
<< end >>
