* Ideal charge pump whose worst point is the first, with DN above UP there
* UP rises linearly from 38.8 uA at 0.30 V to 40.4 uA at 0.90 V and DN stays at 40 uA.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40u * (0.97 + (v(out, vss) - 0.3) / 15) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
