# Two rows of a limits file, one with a lower and one with an upper bound
kind = "analog"

[[corner]]
name = "tt"

[[spec]]
name   = "peak_pce"
figure = "pce.peak_pct"
min    = 30
at     = {rload = "1meg"}   # a comment after the value

[[spec]]
name    = "stress_mim"
figure  = "stress.mim_v"
max     = 5.0
corners = ["tt", "ff_hot"]
stretch = true
