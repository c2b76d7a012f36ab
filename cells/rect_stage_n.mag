magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 104 0 174 450
<< ndiff >>
rect 0 430 104 450
rect 0 20 34 430
rect 68 20 104 430
rect 0 0 104 20
rect 174 430 278 450
rect 174 20 210 430
rect 244 20 278 430
rect 174 0 278 20
<< ndiffc >>
rect 34 20 68 430
rect 210 20 244 430
<< psubdiff >>
rect 0 -109 278 -82
rect 0 -143 24 -109
rect 254 -143 278 -109
rect 0 -170 278 -143
<< psubdiffcont >>
rect 24 -143 254 -109
<< poly >>
rect 104 564 174 580
rect 104 530 122 564
rect 156 530 174 564
rect 104 450 174 530
rect 104 -26 174 0
<< polycont >>
rect 122 530 156 564
<< locali >>
rect 106 530 122 564
rect 156 530 172 564
rect 34 430 68 446
rect 34 4 68 20
rect 210 430 244 446
rect 210 4 244 20
rect 8 -143 24 -109
rect 254 -143 270 -109
<< viali >>
rect 122 530 156 564
rect 34 20 68 430
rect 210 20 244 430
rect 24 -143 254 -109
<< metal1 >>
rect 104 564 174 576
rect 104 530 122 564
rect 156 530 174 564
rect 104 518 174 530
rect 28 430 74 442
rect 28 20 34 430
rect 68 20 74 430
rect 28 8 74 20
rect 204 430 250 442
rect 204 20 210 430
rect 244 20 250 430
rect 204 8 250 20
rect 18 -109 260 -97
rect 18 -143 24 -109
rect 254 -143 260 -109
rect 18 -155 260 -143
<< labels >>
rlabel metal1 28 200 74 240 0 anode
port 1 nsew
rlabel metal1 204 200 250 240 0 cathode
port 2 nsew
rlabel metal1 104 518 174 576 0 gate
port 3 nsew
rlabel metal1 18 -155 260 -97 0 sub
port 4 nsew
<< properties >>
string generator cells/rect_stage_n.tcl
<< end >>
