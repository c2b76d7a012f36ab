* divider   resistive divider, prints one value
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
.control
op
let mid_v = v(mid)
print mid_v
.endc
