* Ideal charge pump whose UP current is least at 0.30 V
* UP falls from 34.01 uA at 0 V by 100 uA per volt, so 0.30 V gives 4.01 uA.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = (34.01u - 100u * v(out, vss)) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
