# Sizes file that never sets sizes

set widths [dict create]
dict set widths cp mn_bias {w 2 l 6 ng 2}
