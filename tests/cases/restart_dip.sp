* Ideal charge pump whose UP current dips between two sweep points
* UP is 6 uA plus 40 uA per volt away from 0.125 V, so the nearest points,
* 0.10 V and 0.15 V, give 7 uA and the ends give 11 and 13 uA.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = (6u + 40u * abs(v(out, vss) - 0.125)) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
