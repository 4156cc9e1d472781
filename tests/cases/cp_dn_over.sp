* Ideal charge pump with DN 1.99 % above UP at every point
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 39.602u * v(up, vss) / v(vdd, vss)
bdn out vss i = 40.398u * v(dn, vss) / v(vdd, vss)
.ends
