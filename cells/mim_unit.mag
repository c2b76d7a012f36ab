magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -28 1306 2234 2234
rect -28 900 2434 1306
rect -28 -28 2234 900
<< mimcap >>
rect 0 2166 2206 2206
rect 0 40 40 2166
rect 2166 40 2206 2166
rect 0 0 2206 40
<< mimcapcontact >>
rect 40 40 2166 2166
<< metal4 >>
rect 27 2166 2179 2179
rect 27 40 40 2166
rect 2166 40 2179 2166
rect 27 27 2179 40
<< labels >>
rlabel metal4 900 900 1306 1306 0 top
port 1 nsew
rlabel metal3 2234 900 2434 1306 0 bottom
port 2 nsew
<< properties >>
string generator cells/mim_unit.tcl
<< end >>
