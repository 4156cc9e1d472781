* Ideal charge pump with no replica node
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
rload out vss 10k
.ends
