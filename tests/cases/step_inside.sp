* Ideal charge pump whose replica follows out through a second-order low-pass
* Natural frequency 5 MHz and damping 0.3622, so a step overshoots by 29.50 %.
.subckt cp vdd vss ibias up upb dn dnb out
rbias ibias vss 10k
efollow drive vss out vss 1
rdamp drive mid 22.7577
lfollow mid rep 1u
cfollow rep vss 1.01321e-09
.ends
