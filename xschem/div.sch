v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell div -sizes design/div.tcl"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p3 lab=in_p}
C {ipin.sym} -200 160 0 0 {name=p4 lab=in_n}
C {ipin.sym} -200 200 0 0 {name=p5 lab=en}
C {iopin.sym} -200 240 0 0 {name=p6 lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mp_en l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=mn_en l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=mp_gate_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=ckb1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=mp_gate_pe l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=ckb1}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=mn_gate_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=ckb1}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=in_p}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=mn_gate_pe l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=mp_clock0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=ck0}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=ckb1}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=mn_clock0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=ck0}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ckb1}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=mp_clocka l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l33 lab=cka}
C {lab_pin.sym} 340 0 0 0 {name=l34 lab=ck0}
C {lab_pin.sym} 380 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=mn_clocka l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l37 lab=cka}
C {lab_pin.sym} 340 160 0 0 {name=l38 lab=ck0}
C {lab_pin.sym} 380 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=mp_clock1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l41 lab=ck1}
C {lab_pin.sym} 340 320 0 0 {name=l42 lab=cka}
C {lab_pin.sym} 380 290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 380 320 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=mn_clock1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l45 lab=ck1}
C {lab_pin.sym} 340 480 0 0 {name=l46 lab=cka}
C {lab_pin.sym} 380 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=mp_gate_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l49 lab=dckb}
C {lab_pin.sym} 340 640 0 0 {name=l50 lab=in_n}
C {lab_pin.sym} 380 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 640 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=mp_gate_ne l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l53 lab=dckb}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=en}
C {lab_pin.sym} 380 770 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=mn_gate_n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l57 lab=dckb}
C {lab_pin.sym} 340 960 0 0 {name=l58 lab=in_n}
C {lab_pin.sym} 380 990 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 380 960 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1120 0 0 {name=mn_gate_ne l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1090 0 1 {name=l61 lab=gn}
C {lab_pin.sym} 340 1120 0 0 {name=l62 lab=en}
C {lab_pin.sym} 380 1150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 380 1120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=mp_dummy0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l65 lab=dck}
C {lab_pin.sym} 700 0 0 0 {name=l66 lab=dckb}
C {lab_pin.sym} 740 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=mn_dummy0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l69 lab=dck}
C {lab_pin.sym} 700 160 0 0 {name=l70 lab=dckb}
C {lab_pin.sym} 740 190 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=mp_1f1_a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l73 lab=p1f1a}
C {lab_pin.sym} 700 320 0 0 {name=l74 lab=q21}
C {lab_pin.sym} 740 290 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=mp_1f1_cka l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l77 lab=x1f1a}
C {lab_pin.sym} 700 480 0 0 {name=l78 lab=ck1}
C {lab_pin.sym} 740 450 0 1 {name=l79 lab=p1f1a}
C {lab_pin.sym} 740 480 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=mn_1f1_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l81 lab=x1f1a}
C {lab_pin.sym} 700 640 0 0 {name=l82 lab=q21}
C {lab_pin.sym} 740 670 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=mp_1f1_b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l85 lab=p1f1b}
C {lab_pin.sym} 700 800 0 0 {name=l86 lab=q31}
C {lab_pin.sym} 740 770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=mp_1f1_ckb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l89 lab=x1f1b}
C {lab_pin.sym} 700 960 0 0 {name=l90 lab=ck1}
C {lab_pin.sym} 740 930 0 1 {name=l91 lab=p1f1b}
C {lab_pin.sym} 740 960 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=mn_1f1_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 1 {name=l93 lab=x1f1b}
C {lab_pin.sym} 700 1120 0 0 {name=l94 lab=q31}
C {lab_pin.sym} 740 1150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 740 1120 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=mp_1f1_pre l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l97 lab=y1f1}
C {lab_pin.sym} 1060 0 0 0 {name=l98 lab=ck1}
C {lab_pin.sym} 1100 -30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=mn_1f1_xa l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l101 lab=y1f1}
C {lab_pin.sym} 1060 160 0 0 {name=l102 lab=x1f1a}
C {lab_pin.sym} 1100 190 0 1 {name=l103 lab=m1f1}
C {lab_pin.sym} 1100 160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=mn_1f1_xb l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l105 lab=m1f1}
C {lab_pin.sym} 1060 320 0 0 {name=l106 lab=x1f1b}
C {lab_pin.sym} 1100 350 0 1 {name=l107 lab=m1f1b}
C {lab_pin.sym} 1100 320 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=mn_1f1_ck l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l109 lab=m1f1b}
C {lab_pin.sym} 1060 480 0 0 {name=l110 lab=ck1}
C {lab_pin.sym} 1100 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 480 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=mp_1f1_en l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l113 lab=p1f1o}
C {lab_pin.sym} 1060 640 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 1100 610 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 640 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=mp_1f1_y l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l117 lab=q11}
C {lab_pin.sym} 1060 800 0 0 {name=l118 lab=y1f1}
C {lab_pin.sym} 1100 770 0 1 {name=l119 lab=p1f1o}
C {lab_pin.sym} 1100 800 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=mn_1f1_out l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l121 lab=q11}
C {lab_pin.sym} 1060 960 0 0 {name=l122 lab=ck1}
C {lab_pin.sym} 1100 990 0 1 {name=l123 lab=n1f1}
C {lab_pin.sym} 1100 960 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1120 0 0 {name=mn_1f1_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 1 {name=l125 lab=n1f1}
C {lab_pin.sym} 1060 1120 0 0 {name=l126 lab=y1f1}
C {lab_pin.sym} 1100 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1120 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=mn_1f1_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l129 lab=q11}
C {lab_pin.sym} 1420 0 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1460 30 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 0 {name=mp_1f2_d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l133 lab=p1f2}
C {lab_pin.sym} 1420 160 0 0 {name=l134 lab=q11}
C {lab_pin.sym} 1460 130 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1460 160 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=mp_1f2_ck l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 350 0 1 {name=l137 lab=x1f2}
C {lab_pin.sym} 1420 320 0 0 {name=l138 lab=ck1}
C {lab_pin.sym} 1460 290 0 1 {name=l139 lab=p1f2}
C {lab_pin.sym} 1460 320 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=mn_1f2_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l141 lab=x1f2}
C {lab_pin.sym} 1420 480 0 0 {name=l142 lab=q11}
C {lab_pin.sym} 1460 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=mp_1f2_pre l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l145 lab=y1f2}
C {lab_pin.sym} 1420 640 0 0 {name=l146 lab=ck1}
C {lab_pin.sym} 1460 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1460 640 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=mn_1f2_x l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l149 lab=y1f2}
C {lab_pin.sym} 1420 800 0 0 {name=l150 lab=x1f2}
C {lab_pin.sym} 1460 830 0 1 {name=l151 lab=m1f2}
C {lab_pin.sym} 1460 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=mn_1f2_ck l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l153 lab=m1f2}
C {lab_pin.sym} 1420 960 0 0 {name=l154 lab=ck1}
C {lab_pin.sym} 1460 990 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1460 960 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1120 0 0 {name=mp_1f2_y l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1150 0 1 {name=l157 lab=o21}
C {lab_pin.sym} 1420 1120 0 0 {name=l158 lab=y1f2}
C {lab_pin.sym} 1460 1090 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1460 1120 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=mp_1f2_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l161 lab=o21}
C {lab_pin.sym} 1780 0 0 0 {name=l162 lab=en}
C {lab_pin.sym} 1820 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=mn_1f2_out l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l165 lab=o21}
C {lab_pin.sym} 1780 160 0 0 {name=l166 lab=ck1}
C {lab_pin.sym} 1820 190 0 1 {name=l167 lab=n1f2}
C {lab_pin.sym} 1820 160 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=mn_1f2_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l169 lab=n1f2}
C {lab_pin.sym} 1780 320 0 0 {name=l170 lab=y1f2}
C {lab_pin.sym} 1820 350 0 1 {name=l171 lab=n1f2s}
C {lab_pin.sym} 1820 320 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=mn_1f2_en l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l173 lab=n1f2s}
C {lab_pin.sym} 1780 480 0 0 {name=l174 lab=en}
C {lab_pin.sym} 1820 510 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=mp_1f3_d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l177 lab=p1f3}
C {lab_pin.sym} 1780 640 0 0 {name=l178 lab=o21}
C {lab_pin.sym} 1820 610 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 640 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=mp_1f3_ck l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l181 lab=x1f3}
C {lab_pin.sym} 1780 800 0 0 {name=l182 lab=ck1}
C {lab_pin.sym} 1820 770 0 1 {name=l183 lab=p1f3}
C {lab_pin.sym} 1820 800 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=mn_1f3_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l185 lab=x1f3}
C {lab_pin.sym} 1780 960 0 0 {name=l186 lab=o21}
C {lab_pin.sym} 1820 990 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1820 960 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=mp_1f3_pre l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 1 {name=l189 lab=y1f3}
C {lab_pin.sym} 1780 1120 0 0 {name=l190 lab=ck1}
C {lab_pin.sym} 1820 1090 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 1120 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=mn_1f3_x l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l193 lab=y1f3}
C {lab_pin.sym} 2140 0 0 0 {name=l194 lab=x1f3}
C {lab_pin.sym} 2180 30 0 1 {name=l195 lab=m1f3}
C {lab_pin.sym} 2180 0 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=mn_1f3_ck l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 130 0 1 {name=l197 lab=m1f3}
C {lab_pin.sym} 2140 160 0 0 {name=l198 lab=ck1}
C {lab_pin.sym} 2180 190 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2180 160 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 320 0 0 {name=mp_1f3_en l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 350 0 1 {name=l201 lab=p1f3o}
C {lab_pin.sym} 2140 320 0 0 {name=l202 lab=enb}
C {lab_pin.sym} 2180 290 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2180 320 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 480 0 0 {name=mp_1f3_y l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 510 0 1 {name=l205 lab=q31}
C {lab_pin.sym} 2140 480 0 0 {name=l206 lab=y1f3}
C {lab_pin.sym} 2180 450 0 1 {name=l207 lab=p1f3o}
C {lab_pin.sym} 2180 480 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 640 0 0 {name=mn_1f3_out l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 610 0 1 {name=l209 lab=q31}
C {lab_pin.sym} 2140 640 0 0 {name=l210 lab=ck1}
C {lab_pin.sym} 2180 670 0 1 {name=l211 lab=n1f3}
C {lab_pin.sym} 2180 640 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=mn_1f3_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l213 lab=n1f3}
C {lab_pin.sym} 2140 800 0 0 {name=l214 lab=y1f3}
C {lab_pin.sym} 2180 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=mn_1f3_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l217 lab=q31}
C {lab_pin.sym} 2140 960 0 0 {name=l218 lab=enb}
C {lab_pin.sym} 2180 990 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2180 960 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1120 0 0 {name=mp_1_inv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1150 0 1 {name=l221 lab=q21}
C {lab_pin.sym} 2140 1120 0 0 {name=l222 lab=o21}
C {lab_pin.sym} 2180 1090 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2180 1120 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=mn_1_inv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l225 lab=q21}
C {lab_pin.sym} 2500 0 0 0 {name=l226 lab=o21}
C {lab_pin.sym} 2540 30 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 160 0 0 {name=mp_clock2b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l229 lab=ckb2}
C {lab_pin.sym} 2500 160 0 0 {name=l230 lab=q31}
C {lab_pin.sym} 2540 130 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2540 160 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=mn_clock2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 1 {name=l233 lab=ckb2}
C {lab_pin.sym} 2500 320 0 0 {name=l234 lab=q31}
C {lab_pin.sym} 2540 350 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2540 320 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 480 0 0 {name=mp_clock2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 510 0 1 {name=l237 lab=ck2}
C {lab_pin.sym} 2500 480 0 0 {name=l238 lab=ckb2}
C {lab_pin.sym} 2540 450 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2540 480 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 640 0 0 {name=mn_clock2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 610 0 1 {name=l241 lab=ck2}
C {lab_pin.sym} 2500 640 0 0 {name=l242 lab=ckb2}
C {lab_pin.sym} 2540 670 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2540 640 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=mp_2f1_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l245 lab=p2f1a}
C {lab_pin.sym} 2500 800 0 0 {name=l246 lab=q22}
C {lab_pin.sym} 2540 770 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 2540 800 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 960 0 0 {name=mp_2f1_cka l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 990 0 1 {name=l249 lab=x2f1a}
C {lab_pin.sym} 2500 960 0 0 {name=l250 lab=ck2}
C {lab_pin.sym} 2540 930 0 1 {name=l251 lab=p2f1a}
C {lab_pin.sym} 2540 960 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1120 0 0 {name=mn_2f1_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1090 0 1 {name=l253 lab=x2f1a}
C {lab_pin.sym} 2500 1120 0 0 {name=l254 lab=q22}
C {lab_pin.sym} 2540 1150 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2540 1120 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=mp_2f1_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=l257 lab=p2f1b}
C {lab_pin.sym} 2860 0 0 0 {name=l258 lab=q32}
C {lab_pin.sym} 2900 -30 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 160 0 0 {name=mp_2f1_ckb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 190 0 1 {name=l261 lab=x2f1b}
C {lab_pin.sym} 2860 160 0 0 {name=l262 lab=ck2}
C {lab_pin.sym} 2900 130 0 1 {name=l263 lab=p2f1b}
C {lab_pin.sym} 2900 160 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 320 0 0 {name=mn_2f1_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 1 {name=l265 lab=x2f1b}
C {lab_pin.sym} 2860 320 0 0 {name=l266 lab=q32}
C {lab_pin.sym} 2900 350 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2900 320 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 480 0 0 {name=mp_2f1_pre l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 510 0 1 {name=l269 lab=y2f1}
C {lab_pin.sym} 2860 480 0 0 {name=l270 lab=ck2}
C {lab_pin.sym} 2900 450 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2900 480 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 640 0 0 {name=mn_2f1_xa l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 610 0 1 {name=l273 lab=y2f1}
C {lab_pin.sym} 2860 640 0 0 {name=l274 lab=x2f1a}
C {lab_pin.sym} 2900 670 0 1 {name=l275 lab=m2f1}
C {lab_pin.sym} 2900 640 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 800 0 0 {name=mn_2f1_xb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 770 0 1 {name=l277 lab=m2f1}
C {lab_pin.sym} 2860 800 0 0 {name=l278 lab=x2f1b}
C {lab_pin.sym} 2900 830 0 1 {name=l279 lab=m2f1b}
C {lab_pin.sym} 2900 800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 960 0 0 {name=mn_2f1_ck l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 930 0 1 {name=l281 lab=m2f1b}
C {lab_pin.sym} 2860 960 0 0 {name=l282 lab=ck2}
C {lab_pin.sym} 2900 990 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2900 960 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1120 0 0 {name=mp_2f1_en l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 1150 0 1 {name=l285 lab=p2f1o}
C {lab_pin.sym} 2860 1120 0 0 {name=l286 lab=enb}
C {lab_pin.sym} 2900 1090 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2900 1120 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=mp_2f1_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 30 0 1 {name=l289 lab=q12}
C {lab_pin.sym} 3220 0 0 0 {name=l290 lab=y2f1}
C {lab_pin.sym} 3260 -30 0 1 {name=l291 lab=p2f1o}
C {lab_pin.sym} 3260 0 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 160 0 0 {name=mn_2f1_out l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 130 0 1 {name=l293 lab=q12}
C {lab_pin.sym} 3220 160 0 0 {name=l294 lab=ck2}
C {lab_pin.sym} 3260 190 0 1 {name=l295 lab=n2f1}
C {lab_pin.sym} 3260 160 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 320 0 0 {name=mn_2f1_y l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 290 0 1 {name=l297 lab=n2f1}
C {lab_pin.sym} 3220 320 0 0 {name=l298 lab=y2f1}
C {lab_pin.sym} 3260 350 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 3260 320 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 480 0 0 {name=mn_2f1_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 450 0 1 {name=l301 lab=q12}
C {lab_pin.sym} 3220 480 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 3260 510 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 3260 480 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 640 0 0 {name=mp_2f2_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 670 0 1 {name=l305 lab=p2f2}
C {lab_pin.sym} 3220 640 0 0 {name=l306 lab=q12}
C {lab_pin.sym} 3260 610 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 3260 640 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 800 0 0 {name=mp_2f2_ck l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 830 0 1 {name=l309 lab=x2f2}
C {lab_pin.sym} 3220 800 0 0 {name=l310 lab=ck2}
C {lab_pin.sym} 3260 770 0 1 {name=l311 lab=p2f2}
C {lab_pin.sym} 3260 800 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 960 0 0 {name=mn_2f2_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 930 0 1 {name=l313 lab=x2f2}
C {lab_pin.sym} 3220 960 0 0 {name=l314 lab=q12}
C {lab_pin.sym} 3260 990 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3260 960 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1120 0 0 {name=mp_2f2_pre l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 1150 0 1 {name=l317 lab=y2f2}
C {lab_pin.sym} 3220 1120 0 0 {name=l318 lab=ck2}
C {lab_pin.sym} 3260 1090 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 3260 1120 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=mn_2f2_x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l321 lab=y2f2}
C {lab_pin.sym} 3580 0 0 0 {name=l322 lab=x2f2}
C {lab_pin.sym} 3620 30 0 1 {name=l323 lab=m2f2}
C {lab_pin.sym} 3620 0 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=mn_2f2_ck l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l325 lab=m2f2}
C {lab_pin.sym} 3580 160 0 0 {name=l326 lab=ck2}
C {lab_pin.sym} 3620 190 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3620 160 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 320 0 0 {name=mp_2f2_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 350 0 1 {name=l329 lab=o22}
C {lab_pin.sym} 3580 320 0 0 {name=l330 lab=y2f2}
C {lab_pin.sym} 3620 290 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 3620 320 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 480 0 0 {name=mp_2f2_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l333 lab=o22}
C {lab_pin.sym} 3580 480 0 0 {name=l334 lab=en}
C {lab_pin.sym} 3620 450 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 3620 480 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=mn_2f2_out l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 610 0 1 {name=l337 lab=o22}
C {lab_pin.sym} 3580 640 0 0 {name=l338 lab=ck2}
C {lab_pin.sym} 3620 670 0 1 {name=l339 lab=n2f2}
C {lab_pin.sym} 3620 640 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=mn_2f2_y l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l341 lab=n2f2}
C {lab_pin.sym} 3580 800 0 0 {name=l342 lab=y2f2}
C {lab_pin.sym} 3620 830 0 1 {name=l343 lab=n2f2s}
C {lab_pin.sym} 3620 800 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 960 0 0 {name=mn_2f2_en l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l345 lab=n2f2s}
C {lab_pin.sym} 3580 960 0 0 {name=l346 lab=en}
C {lab_pin.sym} 3620 990 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3620 960 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1120 0 0 {name=mp_2f3_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1150 0 1 {name=l349 lab=p2f3}
C {lab_pin.sym} 3580 1120 0 0 {name=l350 lab=o22}
C {lab_pin.sym} 3620 1090 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 3620 1120 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 0 0 0 {name=mp_2f3_ck l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 30 0 1 {name=l353 lab=x2f3}
C {lab_pin.sym} 3940 0 0 0 {name=l354 lab=ck2}
C {lab_pin.sym} 3980 -30 0 1 {name=l355 lab=p2f3}
C {lab_pin.sym} 3980 0 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 160 0 0 {name=mn_2f3_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 130 0 1 {name=l357 lab=x2f3}
C {lab_pin.sym} 3940 160 0 0 {name=l358 lab=o22}
C {lab_pin.sym} 3980 190 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 3980 160 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 320 0 0 {name=mp_2f3_pre l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 350 0 1 {name=l361 lab=y2f3}
C {lab_pin.sym} 3940 320 0 0 {name=l362 lab=ck2}
C {lab_pin.sym} 3980 290 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 3980 320 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 480 0 0 {name=mn_2f3_x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 450 0 1 {name=l365 lab=y2f3}
C {lab_pin.sym} 3940 480 0 0 {name=l366 lab=x2f3}
C {lab_pin.sym} 3980 510 0 1 {name=l367 lab=m2f3}
C {lab_pin.sym} 3980 480 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 640 0 0 {name=mn_2f3_ck l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 610 0 1 {name=l369 lab=m2f3}
C {lab_pin.sym} 3940 640 0 0 {name=l370 lab=ck2}
C {lab_pin.sym} 3980 670 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 3980 640 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 800 0 0 {name=mp_2f3_en l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 830 0 1 {name=l373 lab=p2f3o}
C {lab_pin.sym} 3940 800 0 0 {name=l374 lab=enb}
C {lab_pin.sym} 3980 770 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 3980 800 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 960 0 0 {name=mp_2f3_y l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 990 0 1 {name=l377 lab=q32}
C {lab_pin.sym} 3940 960 0 0 {name=l378 lab=y2f3}
C {lab_pin.sym} 3980 930 0 1 {name=l379 lab=p2f3o}
C {lab_pin.sym} 3980 960 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1120 0 0 {name=mn_2f3_out l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1090 0 1 {name=l381 lab=q32}
C {lab_pin.sym} 3940 1120 0 0 {name=l382 lab=ck2}
C {lab_pin.sym} 3980 1150 0 1 {name=l383 lab=n2f3}
C {lab_pin.sym} 3980 1120 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 0 0 0 {name=mn_2f3_y l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 1 {name=l385 lab=n2f3}
C {lab_pin.sym} 4300 0 0 0 {name=l386 lab=y2f3}
C {lab_pin.sym} 4340 30 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 4340 0 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 160 0 0 {name=mn_2f3_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 130 0 1 {name=l389 lab=q32}
C {lab_pin.sym} 4300 160 0 0 {name=l390 lab=enb}
C {lab_pin.sym} 4340 190 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 4340 160 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 320 0 0 {name=mp_2_inv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 350 0 1 {name=l393 lab=q22}
C {lab_pin.sym} 4300 320 0 0 {name=l394 lab=o22}
C {lab_pin.sym} 4340 290 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 4340 320 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 480 0 0 {name=mn_2_inv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 450 0 1 {name=l397 lab=q22}
C {lab_pin.sym} 4300 480 0 0 {name=l398 lab=o22}
C {lab_pin.sym} 4340 510 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 4340 480 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 640 0 0 {name=mp_fbb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 670 0 1 {name=l401 lab=fbb}
C {lab_pin.sym} 4300 640 0 0 {name=l402 lab=q32}
C {lab_pin.sym} 4340 610 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 4340 640 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 800 0 0 {name=mn_fbb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 770 0 1 {name=l405 lab=fbb}
C {lab_pin.sym} 4300 800 0 0 {name=l406 lab=q32}
C {lab_pin.sym} 4340 830 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 4340 800 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 960 0 0 {name=mp_fb l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 990 0 1 {name=l409 lab=fb}
C {lab_pin.sym} 4300 960 0 0 {name=l410 lab=fbb}
C {lab_pin.sym} 4340 930 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 4340 960 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1120 0 0 {name=mn_fb l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1090 0 1 {name=l413 lab=fb}
C {lab_pin.sym} 4300 1120 0 0 {name=l414 lab=fbb}
C {lab_pin.sym} 4340 1150 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 4340 1120 0 1 {name=l416 lab=vss}
