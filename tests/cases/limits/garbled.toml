# A row with a line that is not a key and a value
[[spec]]
name = "peak_pce"
min 30
