# amblo loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -icp 40e-6
# Loop filter of the PLL, written by amblo loop. Rebuild it with the command above instead of editing it.

set loop [dict create]
dict set loop fref_hz 1e+08
dict set loop divide 25
dict set loop bandwidth_hz 5e+06
dict set loop pm_deg 60
dict set loop kvco_hz_v 9.5e+09
dict set loop kvco_source given
dict set loop icp_a 4e-05
dict set loop r_ohm 2226.71
dict set loop c1_f 5.335e-11
dict set loop c2_f 4.12664e-12
dict set loop t1_s 8.52909e-09
dict set loop t2_s 1.18795e-07

# Sizes of the filter cell lpf
set sizes [dict create]
dict set sizes lpf r1 {w 1 l 8.395 b 0}
dict set sizes lpf c1 {w 66.62 l 66.62 m 8}
dict set sizes lpf c2 {w 52.40 l 52.40 m 1}
