# Limits case without corners
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "area"
figure = "pll.area_um2"
max = 80000
