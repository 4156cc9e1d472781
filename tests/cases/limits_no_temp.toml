# Limits case with a corner that lacks its temperature
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
