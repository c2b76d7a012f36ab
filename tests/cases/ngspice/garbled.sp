* garbled   prints a value that is not a number
V1 top 0 1
R1 top 0 1k
.control
op
echo "mid_v = 1.2.3"
.endc
