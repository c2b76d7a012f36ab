# A row with neither a lower nor an upper bound
[[spec]]
name   = "peak_pce"
figure = "pce.peak_pct"
