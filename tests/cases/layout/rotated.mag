magic
tech sky130A
magscale 1 2
timestamp 0
use div_seg  XMA0_1
timestamp 0
transform 0 1 186 -1 0 42
box -186 -42 444 200
<< end >>
