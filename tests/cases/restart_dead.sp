* Ideal charge pump whose UP source is off below 0.2 V
* This is the hang of a replica loop with no fixed UP current.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = (v(out, vss) > 0.2 ? 40u : 0) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
