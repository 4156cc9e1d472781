* Ideal charge pump whose UP current is least at the dead rail
* UP rises from 3.99 uA at 0 V by 100 uA per volt, so 0.30 V gives 33.99 uA.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = (3.99u + 100u * v(out, vss)) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
