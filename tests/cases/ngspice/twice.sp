* twice   prints one name twice
V1 top 0 1
R1 top 0 1k
.control
op
let mid_v = v(top)
print mid_v
print mid_v
.endc
