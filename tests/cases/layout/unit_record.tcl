# ============================================================================
# unit_record.tcl   sizing record of one unit a device, for the tiler's lvs
# ============================================================================
# Written by hand: one PMOS and one NMOS unit, one MIM unit a capacitor, a
# limiter of two levels of one unit, one tap unit, and dividers of one
# segment an element.

chain pmos_units             1
chain pmos_l                 0.5
chain nmos_units             1
chain mim_units              1

limiter levels               2
limiter units                1

divider A        drain              n2
divider A        compensating       par 1
divider A        lower              par 1 1
divider B        drain              n3
divider B        compensating       par 1
divider B        lower              par 1 1
divider C        drain              n4
divider C        compensating       par 1
divider C        lower              par 1 1
divider D        drain              n5
divider D        compensating       par 1
divider D        lower              par 1 1
divider E        drain              n6
divider E        compensating       par 1
divider E        lower              par 1 1
divider F        drain              n2
divider F        compensating       par 1
divider F        lower              par 1 1
divider all      tap_units          1
