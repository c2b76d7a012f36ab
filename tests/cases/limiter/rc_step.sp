* rc_step   a 1 V step through 1 kOhm into 1 nF, a 1 us time constant
.option noinit reltol=1e-4 vntol=1e-9 abstol=1e-15 trtol=1000
.param amp=1
Vstep in 0 pwl(0 0 1p {amp})
Rseries in out 1k
Cout out 0 1n
.end
