magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -186 -42 1844 126
<< pmoslvt >>
rect 104 0 1704 84
<< pdiff >>
rect 0 59 104 84
rect 0 25 35 59
rect 69 25 104 59
rect 0 0 104 25
rect 1704 59 1808 84
rect 1704 25 1739 59
rect 1773 25 1808 59
rect 1704 0 1808 25
<< pdiffc >>
rect 35 25 69 59
rect 1739 25 1773 59
<< nsubdiff >>
rect -150 59 -62 86
rect -150 25 -123 59
rect -89 25 -62 59
rect -150 -2 -62 25
<< nsubdiffcont >>
rect -123 25 -89 59
<< poly >>
rect 104 184 1704 200
rect 104 150 887 184
rect 921 150 1704 184
rect 104 84 1704 150
rect 104 -26 1704 0
<< polycont >>
rect 887 150 921 184
<< locali >>
rect 871 150 887 184
rect 921 150 937 184
rect 1739 59 1773 75
rect -139 25 -123 59
rect -89 25 35 59
rect 69 25 85 59
rect 1739 9 1773 25
<< viali >>
rect 887 150 921 184
rect 35 25 69 59
rect 1739 25 1773 59
<< metal1 >>
rect 869 184 939 196
rect 869 150 887 184
rect 921 150 939 184
rect 869 138 939 150
rect 29 59 75 90
rect 29 25 35 59
rect 69 25 75 59
rect 29 -6 75 25
rect 1733 59 1779 90
rect 1733 25 1739 59
rect 1773 25 1779 59
rect 1733 -6 1779 25
<< labels >>
rlabel metal1 29 -6 75 90 0 top
port 1 nsew
rlabel metal1 1733 -6 1779 90 0 bottom
port 2 nsew
rlabel metal1 869 138 939 196 0 gate
port 3 nsew
<< properties >>
string generator cells/div_seg_long.tcl
<< end >>
