* unknown_subckt   instance of a subcircuit that does not exist
V1 top 0 1
X1 top 0 nosuchcell
.control
op
print v(top)
.endc
