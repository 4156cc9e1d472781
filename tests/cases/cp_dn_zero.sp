* Ideal charge pump whose DN current stops at 0.90 V only
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
bup vdd out i = 40u * v(up, vss) / v(vdd, vss)
bdn out vss i = (v(out, vss) > 0.875 ? 0 : 40u) * v(dn, vss) / v(vdd, vss)
.ends
