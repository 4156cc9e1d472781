* Ideal charge pump with equal UP and DN currents of 40 uA
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40u * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
