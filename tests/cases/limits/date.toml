# A value of a kind the reader does not take
[[spec]]
name = "peak_pce"
min  = 1979-05-27
