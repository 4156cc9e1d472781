* Ideal charge pump with UP 2.01 % above DN at every point
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40.402u * v(up, vss) / v(vdd, vss)
bdn out vss i = 39.598u * v(dn, vss) / v(vdd, vss)
.ends
