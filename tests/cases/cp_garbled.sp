* Ideal charge pump with a broken UP expression
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40u * (v(up, vss) / 
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
