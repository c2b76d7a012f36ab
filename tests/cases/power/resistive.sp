* resistive   a 50 ohm source of 1 V open-circuit peak into a resistor
.option noinit reltol=1e-4 vntol=1e-9 abstol=1e-15 trtol=1000
.param rload=50
Vsource open 0 sin(0 1 915e6)
Rsource open input 50
Rload input 0 {rload}
