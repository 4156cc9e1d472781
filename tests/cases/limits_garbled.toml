# Limits case with a line that is no key and value
[[corner]]
name = "tt"
process = "tt"
vdd 1.2
temp = 27
