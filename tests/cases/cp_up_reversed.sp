* Ideal charge pump whose UP current reverses at 0.30 V only
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = (v(out, vss) < 0.325 ? -1u : 40u) * v(up, vss) / v(vdd, vss)
bdn out vss i = 40u * v(dn, vss) / v(vdd, vss)
.ends
