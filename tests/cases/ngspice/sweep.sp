* sweep   resistive divider swept, writes a table
V1 top 0 0
R1 top mid 1k
R2 mid 0 3k
.control
set wr_singlescale
set wr_vecnames
dc V1 0 1 0.25
wrdata sweep.dat v(mid)
.endc
