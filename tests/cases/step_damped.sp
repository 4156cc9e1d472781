* Ideal charge pump whose replica follows out through a second-order low-pass
* Natural frequency 5 MHz and damping 0.5, so a step overshoots by 16.30 %.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
efollow drive vss out vss 1
rdamp drive mid 31.4159
lfollow mid rep 1u
cfollow rep vss 1.01321e-09
.ends
