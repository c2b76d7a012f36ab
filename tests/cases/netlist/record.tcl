# ============================================================================
# record.tcl   small sizing record for the netlist writer's tests
# ============================================================================
# Written by hand: two PMOS units, one NMOS unit, two MIM units, a limiter of
# two levels of one unit, one tap unit, and small dividers.

chain pmos_units             2
chain pmos_l                 0.5
chain nmos_units             1
chain mim_units              2

limiter levels               2
limiter units                1

divider A        drain              n2
divider A        compensating       par 2
divider A        lower              stack 3 2
divider B        drain              n3
divider B        compensating       stack 2
divider B        lower              par 1 1
divider C        drain              n4
divider C        compensating       par 1
divider C        lower              long 2 1
divider D        drain              n5
divider D        compensating       par 1
divider D        lower              par 1 1
divider E        drain              n6
divider E        compensating       par 1
divider E        lower              par 1 1
divider F        drain              n4
divider F        compensating       stack 2
divider F        lower              par 3 1
divider all      tap_units          1
