# Limits case with two corners and one row with ends
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias_scale = 1.0}

[[corner]]
name = "ss_hot"   # a comment after a value
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "band"
figure = "vco.f_ghz"
min = 2.8
at = {vdd = [1.0, 1.4], temp = [0, 100], cload = ["1p", "4p"]}
