* failed_measure   a measure whose condition is never met
V1 top 0 0
R1 top 0 1k
.control
dc V1 0 1 0.1
meas dc mid_v find v(top) when v(top)=5
print mid_v
.endc
