* Ideal charge pump whose worst point is the last, with UP above DN there
* DN falls as a parabola from 40.8 uA at 0.30 V to 38.64 uA at 0.90 V and UP stays at 40 uA.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40u * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * (1.02 - 0.15 * (v(out, vss) - 0.3)^2) * v(dn, vss) / v(vdd, vss)
.ends
