magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 400 400 460 600
<< metal1 >>
rect 0 0 1000 60
<< end >>
