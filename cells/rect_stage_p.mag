magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 -206 314 1036
<< pmoslvt >>
rect 104 0 174 1000
<< pdiff >>
rect 0 980 104 1000
rect 0 20 34 980
rect 68 20 104 980
rect 0 0 104 20
rect 174 980 278 1000
rect 174 20 210 980
rect 244 20 278 980
rect 174 0 278 20
<< pdiffc >>
rect 34 20 68 980
rect 210 20 244 980
<< nsubdiff >>
rect 0 -109 278 -82
rect 0 -143 24 -109
rect 254 -143 278 -109
rect 0 -170 278 -143
<< nsubdiffcont >>
rect 24 -143 254 -109
<< poly >>
rect 104 1114 174 1130
rect 104 1080 122 1114
rect 156 1080 174 1114
rect 104 1000 174 1080
rect 104 -26 174 0
<< polycont >>
rect 122 1080 156 1114
<< locali >>
rect 106 1080 122 1114
rect 156 1080 172 1114
rect 34 980 68 996
rect 34 4 68 20
rect 210 980 244 996
rect 210 4 244 20
rect 8 -143 24 -109
rect 254 -143 270 -109
<< viali >>
rect 122 1080 156 1114
rect 34 20 68 980
rect 210 20 244 980
rect 24 -143 254 -109
<< metal1 >>
rect 104 1114 174 1126
rect 104 1080 122 1114
rect 156 1080 174 1114
rect 104 1068 174 1080
rect 28 980 74 992
rect 28 20 34 980
rect 68 20 74 980
rect 28 8 74 20
rect 204 980 250 992
rect 204 20 210 980
rect 244 20 250 980
rect 204 8 250 20
rect 18 -109 260 -97
rect 18 -143 24 -109
rect 254 -143 260 -109
rect 18 -155 260 -143
<< labels >>
rlabel metal1 28 480 74 520 0 anode
port 1 nsew
rlabel metal1 204 480 250 520 0 cathode
port 2 nsew
rlabel metal1 104 1068 174 1126 0 gate
port 3 nsew
rlabel metal1 18 -155 260 -97 0 well
port 4 nsew
<< properties >>
string generator cells/rect_stage_p.tcl
<< end >>
