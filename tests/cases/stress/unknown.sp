* unknown   a resistor of a kind the stress measurement does not know
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XR1 a c sky130_fd_pr__res_xhigh_po_0p35 l=10
