* Ideal charge pump whose sources drive an inner net instead of out
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
rload inner vss 10k
bup vdd inner i = 40u * v(up, vss) / v(vdd, vss)
bdn inner vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
