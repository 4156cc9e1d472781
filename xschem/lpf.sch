v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell lpf -sizes design/loop.tcl"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=r1 w=1u l=8.395u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=c1 model=cap_cmim w=66.62u l=66.62u m=8 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=c2 model=cap_cmim w=52.4u l=52.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=vss}
