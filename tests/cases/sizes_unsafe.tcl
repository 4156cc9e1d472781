# Sizes file that tries to run a program

set sizes [dict create]
dict set sizes cp mn_bias [list w [exec echo 2] l 6 ng 2]
