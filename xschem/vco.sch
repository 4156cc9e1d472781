v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell vco -sizes design/vco.tcl"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 160 0 0 {name=p4 lab=en}
C {iopin.sym} -200 200 0 0 {name=p5 lab=out_p}
C {iopin.sym} -200 240 0 0 {name=p6 lab=out_n}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=mn_conv l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=r_deg w=1u l=0.91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 0 510 0 1 {name=l14 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=mn_conv_sw l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l15 lab=s2}
C {lab_pin.sym} -20 640 0 0 {name=l16 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=mp_diode l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=d1}
C {lab_pin.sym} -20 800 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=mn_preset l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=d1}
C {lab_pin.sym} -20 960 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=mp_feed l=0.13u w=384u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l27 lab=vtop}
C {lab_pin.sym} -20 1120 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=r_keep w=1u l=12.185u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l32 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=mn_hold l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l33 lab=bp}
C {lab_pin.sym} 340 160 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 380 190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=mp_hold l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 340 320 0 0 {name=l38 lab=en}
C {lab_pin.sym} 380 290 0 1 {name=l39 lab=vtop}
C {lab_pin.sym} 380 320 0 1 {name=l40 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=mn_hold_dummy l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 340 480 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 480 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=mp_hold_dummy l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l45 lab=bp}
C {lab_pin.sym} 340 640 0 0 {name=l46 lab=vtop}
C {lab_pin.sym} 380 610 0 1 {name=l47 lab=vtop}
C {lab_pin.sym} 380 640 0 1 {name=l48 lab=vtop}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=mp_drv1p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l49 lab=bp}
C {lab_pin.sym} 340 800 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 380 770 0 1 {name=l51 lab=vtop}
C {lab_pin.sym} 380 800 0 1 {name=l52 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=mn_drv1p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l53 lab=bp}
C {lab_pin.sym} 340 960 0 0 {name=l54 lab=cn}
C {lab_pin.sym} 380 990 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 960 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=mp_drv1n l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 1 {name=l57 lab=bn}
C {lab_pin.sym} 340 1120 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 380 1090 0 1 {name=l59 lab=vtop}
C {lab_pin.sym} 380 1120 0 1 {name=l60 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=mn_drv1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l61 lab=bn}
C {lab_pin.sym} 700 0 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 740 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=mp_drv2p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l65 lab=cp}
C {lab_pin.sym} 700 160 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 740 130 0 1 {name=l67 lab=vtop}
C {lab_pin.sym} 740 160 0 1 {name=l68 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=mn_drv2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l69 lab=cp}
C {lab_pin.sym} 700 320 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 740 350 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 740 320 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=mp_drv2n l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l73 lab=cn}
C {lab_pin.sym} 700 480 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 740 450 0 1 {name=l75 lab=vtop}
C {lab_pin.sym} 740 480 0 1 {name=l76 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=mn_drv2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l77 lab=cn}
C {lab_pin.sym} 700 640 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 740 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 740 640 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=mp_lat1p l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l81 lab=bp}
C {lab_pin.sym} 700 800 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 740 770 0 1 {name=l83 lab=vtop}
C {lab_pin.sym} 740 800 0 1 {name=l84 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=mn_lat1p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l85 lab=bp}
C {lab_pin.sym} 700 960 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 740 990 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 740 960 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=mp_lat1n l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l89 lab=bn}
C {lab_pin.sym} 700 1120 0 0 {name=l90 lab=bp}
C {lab_pin.sym} 740 1090 0 1 {name=l91 lab=vtop}
C {lab_pin.sym} 740 1120 0 1 {name=l92 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=mn_lat1n l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l93 lab=bn}
C {lab_pin.sym} 1060 0 0 0 {name=l94 lab=bp}
C {lab_pin.sym} 1100 30 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=mp_lat2p l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l97 lab=cp}
C {lab_pin.sym} 1060 160 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 1100 130 0 1 {name=l99 lab=vtop}
C {lab_pin.sym} 1100 160 0 1 {name=l100 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=mn_lat2p l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l101 lab=cp}
C {lab_pin.sym} 1060 320 0 0 {name=l102 lab=cn}
C {lab_pin.sym} 1100 350 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 320 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=mp_lat2n l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l105 lab=cn}
C {lab_pin.sym} 1060 480 0 0 {name=l106 lab=cp}
C {lab_pin.sym} 1100 450 0 1 {name=l107 lab=vtop}
C {lab_pin.sym} 1100 480 0 1 {name=l108 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=mn_lat2n l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 1 {name=l109 lab=cn}
C {lab_pin.sym} 1060 640 0 0 {name=l110 lab=cp}
C {lab_pin.sym} 1100 670 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 640 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=mp_bufa_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l113 lab=oa_p}
C {lab_pin.sym} 1060 800 0 0 {name=l114 lab=cn}
C {lab_pin.sym} 1100 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=mn_bufa_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l117 lab=oa_p}
C {lab_pin.sym} 1060 960 0 0 {name=l118 lab=cn}
C {lab_pin.sym} 1100 990 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1100 960 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1120 0 0 {name=c_couple_p model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1090 0 1 {name=l121 lab=ib_p}
C {lab_pin.sym} 1080 1150 0 1 {name=l122 lab=oa_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=mp_bufb_p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l123 lab=ob_p}
C {lab_pin.sym} 1420 0 0 0 {name=l124 lab=ib_p}
C {lab_pin.sym} 1460 -30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=mn_bufb_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l127 lab=ob_p}
C {lab_pin.sym} 1420 160 0 0 {name=l128 lab=ib_p}
C {lab_pin.sym} 1460 190 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1460 160 0 1 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 320 0 0 {name=r_bias_p w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 290 0 1 {name=l131 lab=ob_p}
C {lab_pin.sym} 1440 350 0 1 {name=l132 lab=ib_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=mp_bufc_p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l133 lab=out_p}
C {lab_pin.sym} 1420 480 0 0 {name=l134 lab=ob_p}
C {lab_pin.sym} 1460 450 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1460 480 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=mn_bufc_p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l137 lab=out_p}
C {lab_pin.sym} 1420 640 0 0 {name=l138 lab=ob_p}
C {lab_pin.sym} 1460 670 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1460 640 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=mp_bufa_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l141 lab=oa_n}
C {lab_pin.sym} 1420 800 0 0 {name=l142 lab=cp}
C {lab_pin.sym} 1460 770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1460 800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=mn_bufa_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l145 lab=oa_n}
C {lab_pin.sym} 1420 960 0 0 {name=l146 lab=cp}
C {lab_pin.sym} 1460 990 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1460 960 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1120 0 0 {name=c_couple_n model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1090 0 1 {name=l149 lab=ib_n}
C {lab_pin.sym} 1440 1150 0 1 {name=l150 lab=oa_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=mp_bufb_n l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l151 lab=ob_n}
C {lab_pin.sym} 1780 0 0 0 {name=l152 lab=ib_n}
C {lab_pin.sym} 1820 -30 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=mn_bufb_n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l155 lab=ob_n}
C {lab_pin.sym} 1780 160 0 0 {name=l156 lab=ib_n}
C {lab_pin.sym} 1820 190 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=r_bias_n w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 1 {name=l159 lab=ob_n}
C {lab_pin.sym} 1800 350 0 1 {name=l160 lab=ib_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=mp_bufc_n l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l161 lab=out_n}
C {lab_pin.sym} 1780 480 0 0 {name=l162 lab=ob_n}
C {lab_pin.sym} 1820 450 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1820 480 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=mn_bufc_n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l165 lab=out_n}
C {lab_pin.sym} 1780 640 0 0 {name=l166 lab=ob_n}
C {lab_pin.sym} 1820 670 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 640 0 1 {name=l168 lab=vss}
