* slow_node   a sine plus a DC level through 1 GOhm into 1 pF
.option noinit reltol=1e-4 vntol=1e-9 abstol=1e-15 trtol=1000
.param vnode=0 amp=0.3
Vsource source 0 sin(0.7 {amp} 915e6)
Rseries source node 1e9
Cnode node 0 1p
.ic v(node)={vnode}
