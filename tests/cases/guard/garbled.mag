magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 400 400 460
<< psubdiff >>
rect 0 0 1000 60
<< end >>
