# Garbled sizes, an unclosed brace

set sizes [dict create]
dict set sizes cp mn_bias {w 2 l 6 ng 2
