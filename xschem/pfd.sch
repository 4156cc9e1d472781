v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell pfd -sizes design/pfd.tcl"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 160 0 0 {name=p4 lab=fb}
C {ipin.sym} -200 200 0 0 {name=p5 lab=en}
C {iopin.sym} -200 240 0 0 {name=p6 lab=up}
C {iopin.sym} -200 280 0 0 {name=p7 lab=upb}
C {iopin.sym} -200 320 0 0 {name=p8 lab=dn}
C {iopin.sym} -200 360 0 0 {name=p9 lab=dnb}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=mp_u_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=nu}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=mp_u_rst l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=au}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=nu}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=mn_u_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=au}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=mp_u_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=bu}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=au}
C {lab_pin.sym} 20 770 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=mn_u_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=bu}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=ku}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=mn_u_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=ku}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=au}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=mp_d_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l33 lab=nd}
C {lab_pin.sym} 340 0 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 380 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=mp_d_rst l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l37 lab=ad}
C {lab_pin.sym} 340 160 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 380 130 0 1 {name=l39 lab=nd}
C {lab_pin.sym} 380 160 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=mn_d_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l41 lab=ad}
C {lab_pin.sym} 340 320 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 380 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=mp_d_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l45 lab=bd}
C {lab_pin.sym} 340 480 0 0 {name=l46 lab=ad}
C {lab_pin.sym} 380 450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=mn_d_clk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=l49 lab=bd}
C {lab_pin.sym} 340 640 0 0 {name=l50 lab=fb}
C {lab_pin.sym} 380 670 0 1 {name=l51 lab=kd}
C {lab_pin.sym} 380 640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=mn_d_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l53 lab=kd}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=ad}
C {lab_pin.sym} 380 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=mp_nor_u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l57 lab=rm}
C {lab_pin.sym} 340 960 0 0 {name=l58 lab=bu}
C {lab_pin.sym} 380 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 960 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=mp_nor_d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 1 {name=l61 lab=r0}
C {lab_pin.sym} 340 1120 0 0 {name=l62 lab=bd}
C {lab_pin.sym} 380 1090 0 1 {name=l63 lab=rm}
C {lab_pin.sym} 380 1120 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=mn_nor_u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l65 lab=r0}
C {lab_pin.sym} 700 0 0 0 {name=l66 lab=bu}
C {lab_pin.sym} 740 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=mn_nor_d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l69 lab=r0}
C {lab_pin.sym} 700 160 0 0 {name=l70 lab=bd}
C {lab_pin.sym} 740 190 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=mp_delay1 l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l73 lab=r1}
C {lab_pin.sym} 700 320 0 0 {name=l74 lab=r0}
C {lab_pin.sym} 740 290 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 320 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=mn_delay1 l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l77 lab=r1}
C {lab_pin.sym} 700 480 0 0 {name=l78 lab=r0}
C {lab_pin.sym} 740 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 740 480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=mp_delay2 l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l81 lab=r2}
C {lab_pin.sym} 700 640 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 740 610 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 740 640 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=mn_delay2 l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l85 lab=r2}
C {lab_pin.sym} 700 800 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 740 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=mp_hold_r l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l89 lab=hm}
C {lab_pin.sym} 700 960 0 0 {name=l90 lab=r2}
C {lab_pin.sym} 740 930 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 740 960 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=mp_hold_e l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l93 lab=r3}
C {lab_pin.sym} 700 1120 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 740 1090 0 1 {name=l95 lab=hm}
C {lab_pin.sym} 740 1120 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=mn_hold_r l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l97 lab=r3}
C {lab_pin.sym} 1060 0 0 0 {name=l98 lab=r2}
C {lab_pin.sym} 1100 30 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=mn_hold_e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l101 lab=r3}
C {lab_pin.sym} 1060 160 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1100 190 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=mp_rst l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=l105 lab=rst}
C {lab_pin.sym} 1060 320 0 0 {name=l106 lab=r3}
C {lab_pin.sym} 1100 290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 320 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=mn_rst l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l109 lab=rst}
C {lab_pin.sym} 1060 480 0 0 {name=l110 lab=r3}
C {lab_pin.sym} 1100 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 480 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=mp_u_buf l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l113 lab=u0}
C {lab_pin.sym} 1060 640 0 0 {name=l114 lab=bu}
C {lab_pin.sym} 1100 610 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 640 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=mn_u_buf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l117 lab=u0}
C {lab_pin.sym} 1060 800 0 0 {name=l118 lab=bu}
C {lab_pin.sym} 1100 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=mp_u_inv1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l121 lab=u1}
C {lab_pin.sym} 1060 960 0 0 {name=l122 lab=u0}
C {lab_pin.sym} 1100 930 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1100 960 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1120 0 0 {name=mn_u_inv1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 1 {name=l125 lab=u1}
C {lab_pin.sym} 1060 1120 0 0 {name=l126 lab=u0}
C {lab_pin.sym} 1100 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1120 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=mp_u_true l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l129 lab=up}
C {lab_pin.sym} 1420 0 0 0 {name=l130 lab=u1}
C {lab_pin.sym} 1460 -30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=mn_u_true l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l133 lab=up}
C {lab_pin.sym} 1420 160 0 0 {name=l134 lab=u1}
C {lab_pin.sym} 1460 190 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1460 160 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 320 0 0 {name=mp_u_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 350 0 1 {name=l137 lab=u2}
C {lab_pin.sym} 1420 320 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1460 290 0 1 {name=l139 lab=u0}
C {lab_pin.sym} 1460 320 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=mn_u_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l141 lab=u2}
C {lab_pin.sym} 1420 480 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1460 510 0 1 {name=l143 lab=u0}
C {lab_pin.sym} 1460 480 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 640 0 0 {name=mp_u_comp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l145 lab=upb}
C {lab_pin.sym} 1420 640 0 0 {name=l146 lab=u2}
C {lab_pin.sym} 1460 610 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1460 640 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=mn_u_comp l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l149 lab=upb}
C {lab_pin.sym} 1420 800 0 0 {name=l150 lab=u2}
C {lab_pin.sym} 1460 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=mp_u_keept l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l153 lab=up}
C {lab_pin.sym} 1420 960 0 0 {name=l154 lab=upb}
C {lab_pin.sym} 1460 930 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1460 960 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=mn_u_keept l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l157 lab=up}
C {lab_pin.sym} 1420 1120 0 0 {name=l158 lab=upb}
C {lab_pin.sym} 1460 1150 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1460 1120 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=mp_u_keepc l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l161 lab=upb}
C {lab_pin.sym} 1780 0 0 0 {name=l162 lab=up}
C {lab_pin.sym} 1820 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=mn_u_keepc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l165 lab=upb}
C {lab_pin.sym} 1780 160 0 0 {name=l166 lab=up}
C {lab_pin.sym} 1820 190 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=mp_d_buf l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 1 {name=l169 lab=d0}
C {lab_pin.sym} 1780 320 0 0 {name=l170 lab=bd}
C {lab_pin.sym} 1820 290 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1820 320 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=mn_d_buf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l173 lab=d0}
C {lab_pin.sym} 1780 480 0 0 {name=l174 lab=bd}
C {lab_pin.sym} 1820 510 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=mp_d_inv1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l177 lab=d1}
C {lab_pin.sym} 1780 640 0 0 {name=l178 lab=d0}
C {lab_pin.sym} 1820 610 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 640 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=mn_d_inv1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l181 lab=d1}
C {lab_pin.sym} 1780 800 0 0 {name=l182 lab=d0}
C {lab_pin.sym} 1820 830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=mp_d_true l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l185 lab=dn}
C {lab_pin.sym} 1780 960 0 0 {name=l186 lab=d1}
C {lab_pin.sym} 1820 930 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 960 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1120 0 0 {name=mn_d_true l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l189 lab=dn}
C {lab_pin.sym} 1780 1120 0 0 {name=l190 lab=d1}
C {lab_pin.sym} 1820 1150 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1820 1120 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=mp_d_pass l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l193 lab=d2}
C {lab_pin.sym} 2140 0 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 2180 -30 0 1 {name=l195 lab=d0}
C {lab_pin.sym} 2180 0 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=mn_d_pass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 130 0 1 {name=l197 lab=d2}
C {lab_pin.sym} 2140 160 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 2180 190 0 1 {name=l199 lab=d0}
C {lab_pin.sym} 2180 160 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 320 0 0 {name=mp_d_comp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 350 0 1 {name=l201 lab=dnb}
C {lab_pin.sym} 2140 320 0 0 {name=l202 lab=d2}
C {lab_pin.sym} 2180 290 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2180 320 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 480 0 0 {name=mn_d_comp l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 450 0 1 {name=l205 lab=dnb}
C {lab_pin.sym} 2140 480 0 0 {name=l206 lab=d2}
C {lab_pin.sym} 2180 510 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2180 480 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 640 0 0 {name=mp_d_keept l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 670 0 1 {name=l209 lab=dn}
C {lab_pin.sym} 2140 640 0 0 {name=l210 lab=dnb}
C {lab_pin.sym} 2180 610 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2180 640 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=mn_d_keept l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l213 lab=dn}
C {lab_pin.sym} 2140 800 0 0 {name=l214 lab=dnb}
C {lab_pin.sym} 2180 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 960 0 0 {name=mp_d_keepc l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 990 0 1 {name=l217 lab=dnb}
C {lab_pin.sym} 2140 960 0 0 {name=l218 lab=dn}
C {lab_pin.sym} 2180 930 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2180 960 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1120 0 0 {name=mn_d_keepc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1090 0 1 {name=l221 lab=dnb}
C {lab_pin.sym} 2140 1120 0 0 {name=l222 lab=dn}
C {lab_pin.sym} 2180 1150 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2180 1120 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=mp_d_loadt l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2500 0 0 0 {name=l226 lab=dn}
C {lab_pin.sym} 2540 -30 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 160 0 0 {name=mp_d_loadc l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2500 160 0 0 {name=l230 lab=dnb}
C {lab_pin.sym} 2540 130 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2540 160 0 1 {name=l232 lab=vdd}
