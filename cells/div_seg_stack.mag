magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -186 -42 444 126
<< pmoslvt >>
rect 104 0 304 84
<< pdiff >>
rect 0 59 104 84
rect 0 25 35 59
rect 69 25 104 59
rect 0 0 104 25
rect 304 59 408 84
rect 304 25 339 59
rect 373 25 408 59
rect 304 0 408 25
<< pdiffc >>
rect 35 25 69 59
rect 339 25 373 59
<< nsubdiff >>
rect -150 59 -62 86
rect -150 25 -123 59
rect -89 25 -62 59
rect -150 -2 -62 25
<< nsubdiffcont >>
rect -123 25 -89 59
<< poly >>
rect 104 184 304 200
rect 104 150 187 184
rect 221 150 304 184
rect 104 84 304 150
rect 104 -26 304 0
<< polycont >>
rect 187 150 221 184
<< locali >>
rect 171 150 187 184
rect 221 150 237 184
rect 339 59 373 75
rect -139 25 -123 59
rect -89 25 35 59
rect 69 25 85 59
rect 339 9 373 25
<< viali >>
rect 187 150 221 184
rect 35 25 69 59
rect 339 25 373 59
<< metal1 >>
rect 169 184 239 196
rect 169 150 187 184
rect 221 150 239 184
rect 169 138 239 150
rect 29 59 75 90
rect 29 25 35 59
rect 69 25 75 59
rect 29 -6 75 25
rect 333 59 379 90
rect 333 25 339 59
rect 373 25 379 59
rect 333 -6 379 25
<< labels >>
rlabel metal1 29 -6 75 90 0 top
port 1 nsew
rlabel metal1 333 -6 379 90 0 bottom
port 2 nsew
rlabel metal1 169 138 239 196 0 gate
port 3 nsew
<< properties >>
string generator cells/div_seg_stack.tcl
<< end >>
