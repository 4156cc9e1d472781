# Devices at and just past the kit minimums

set sizes [dict create]

# At the minimum
dict set sizes edge mn_least  {w 0.15 l 0.13 ng 1}
dict set sizes edge mp_least  {w 0.15 l 0.13 ng 1}
dict set sizes edge c_least   {w 2 l 2}
dict set sizes edge r_least   {w 0.5 l 0.5 b 0}

# Just below the minimum
dict set sizes edge mn_narrow {w 0.149 l 0.13 ng 1}
dict set sizes edge mn_short  {w 0.15 l 0.129 ng 1}
dict set sizes edge mn_nofinger {w 0.15 l 0.13 ng 0}
dict set sizes edge mp_narrow {w 0.149 l 0.13 ng 1}
dict set sizes edge c_narrow  {w 1.99 l 2}
dict set sizes edge c_short   {w 2 l 1.99}
dict set sizes edge c_units    {w 2 l 2 m 8}
dict set sizes edge c_nounits  {w 2 l 2 m 0}
dict set sizes edge c_halfunit {w 2 l 2 m 1.5}
dict set sizes edge r_narrow  {w 0.49 l 0.5 b 0}
dict set sizes edge r_short   {w 0.5 l 0.49 b 0}

# Not numbers, missing and unknown keys
dict set sizes edge mn_word   {w wide l 0.13 ng 1}
dict set sizes edge mn_nan    {w NaN l 0.13 ng 1}
dict set sizes edge mn_inf    {w 0.15 l Inf ng 1}
dict set sizes edge mn_half   {w 0.15 l 0.13 ng 1.5}
dict set sizes edge r_bends   {w 0.5 l 0.5 b -1}
dict set sizes edge mn_nong   {w 0.15 l 0.13}
dict set sizes edge mn_nf     {w 0.15 l 0.13 ng 1 nf 2}
dict set sizes edge mn_m       {w 1 l 1 ng 1 m 2}
