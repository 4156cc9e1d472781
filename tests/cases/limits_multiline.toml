# Limits case with an array over two lines, which the reader refuses
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "band"
at = {vdd = [1.08,
  1.32]}
