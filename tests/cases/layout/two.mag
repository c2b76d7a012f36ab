magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect 0 -200 1000 -120
use div_seg  XMA0_1
timestamp 0
transform 1 0 186 0 1 42
box -186 -42 444 200
use mim_unit  XC1_1
timestamp 0
transform 1 0 2028 0 1 1028
box -28 -28 2434 2234
<< end >>
