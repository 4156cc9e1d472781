* Ideal charge pump whose replica node never follows out
* rep stays at 0.6 V, so the error keeps the whole 20 mV step and never rings.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
rload out vss 10k
vstuck rep vss 0.6
.ends
