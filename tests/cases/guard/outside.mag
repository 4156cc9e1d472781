magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 400 400 460 600
<< ppolyres >>
rect 1200 400 1260 900
<< psubdiff >>
rect 0 0 1000 60
rect 0 940 1000 1000
rect 0 60 60 940
rect 940 60 1000 940
<< end >>
