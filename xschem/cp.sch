v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell cp -sizes design/sizes.tcl"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 120 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 160 0 0 {name=p4 lab=up}
C {ipin.sym} -200 200 0 0 {name=p5 lab=upb}
C {ipin.sym} -200 240 0 0 {name=p6 lab=dn}
C {ipin.sym} -200 280 0 0 {name=p7 lab=dnb}
C {iopin.sym} -200 320 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mn_bias l=9u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=mn_bias_p l=9u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=mn_bias_cp l=9u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=vcp}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=mp_bias l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=mp_bias_cn l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 610 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=mn_bias_cn l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=vcn}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=mp_bias_cp l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=mn_dn_src l=9u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=sdm}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=mn_dn_cas l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l33 lab=cdm}
C {lab_pin.sym} 340 0 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 380 30 0 1 {name=l35 lab=sdm}
C {lab_pin.sym} 380 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=mn_dn_sw l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 340 160 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 380 190 0 1 {name=l39 lab=cdm}
C {lab_pin.sym} 380 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=mn_dn_dump l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l41 lab=dump}
C {lab_pin.sym} 340 320 0 0 {name=l42 lab=dnb}
C {lab_pin.sym} 380 350 0 1 {name=l43 lab=cdm}
C {lab_pin.sym} 380 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=mp_up_fix l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l45 lab=sum}
C {lab_pin.sym} 340 480 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 380 450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=mp_up_trim l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l49 lab=sum}
C {lab_pin.sym} 340 640 0 0 {name=l50 lab=vtrim}
C {lab_pin.sym} 380 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 640 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=mp_up_cas l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l53 lab=cum}
C {lab_pin.sym} 340 800 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 380 770 0 1 {name=l55 lab=sum}
C {lab_pin.sym} 380 800 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=mp_up_sw l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l57 lab=out}
C {lab_pin.sym} 340 960 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 380 930 0 1 {name=l59 lab=cum}
C {lab_pin.sym} 380 960 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=mp_up_dump l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 340 1120 0 0 {name=l62 lab=up}
C {lab_pin.sym} 380 1090 0 1 {name=l63 lab=cum}
C {lab_pin.sym} 380 1120 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=mn_dn_src_rep l=9u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l65 lab=sdr}
C {lab_pin.sym} 700 0 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=mn_dn_cas_rep l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l69 lab=cdr}
C {lab_pin.sym} 700 160 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 740 190 0 1 {name=l71 lab=sdr}
C {lab_pin.sym} 740 160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=mn_dn_sw_rep l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l73 lab=rep}
C {lab_pin.sym} 700 320 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 740 350 0 1 {name=l75 lab=cdr}
C {lab_pin.sym} 740 320 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=mp_up_fix_rep l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l77 lab=sur}
C {lab_pin.sym} 700 480 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 740 450 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 740 480 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=mp_up_trim_rep l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l81 lab=sur}
C {lab_pin.sym} 700 640 0 0 {name=l82 lab=vtrim}
C {lab_pin.sym} 740 610 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 740 640 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=mp_up_cas_rep l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l85 lab=cur}
C {lab_pin.sym} 700 800 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 740 770 0 1 {name=l87 lab=sur}
C {lab_pin.sym} 740 800 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=mp_up_sw_rep l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l89 lab=rep}
C {lab_pin.sym} 700 960 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 740 930 0 1 {name=l91 lab=cur}
C {lab_pin.sym} 740 960 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=mn_amp_tail l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 1 {name=l93 lab=tn}
C {lab_pin.sym} 700 1120 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 740 1150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 740 1120 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=mn_amp_inl l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l97 lab=fl}
C {lab_pin.sym} 1060 0 0 0 {name=l98 lab=rep}
C {lab_pin.sym} 1100 30 0 1 {name=l99 lab=tn}
C {lab_pin.sym} 1100 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=mn_amp_inr l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l101 lab=fr}
C {lab_pin.sym} 1060 160 0 0 {name=l102 lab=out}
C {lab_pin.sym} 1100 190 0 1 {name=l103 lab=tn}
C {lab_pin.sym} 1100 160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=mp_amp_tail l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=l105 lab=tp}
C {lab_pin.sym} 1060 320 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1100 290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1100 320 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=mp_amp_inl l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l109 lab=gl}
C {lab_pin.sym} 1060 480 0 0 {name=l110 lab=rep}
C {lab_pin.sym} 1100 450 0 1 {name=l111 lab=tp}
C {lab_pin.sym} 1100 480 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=mp_amp_inr l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l113 lab=gr}
C {lab_pin.sym} 1060 640 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1100 610 0 1 {name=l115 lab=tp}
C {lab_pin.sym} 1100 640 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=mp_amp_srcl l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l117 lab=fl}
C {lab_pin.sym} 1060 800 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 1100 770 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=mp_amp_srcr l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l121 lab=fr}
C {lab_pin.sym} 1060 960 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1100 930 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1100 960 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1120 0 0 {name=mp_amp_casl l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 1 {name=l125 lab=cl}
C {lab_pin.sym} 1060 1120 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 1100 1090 0 1 {name=l127 lab=fl}
C {lab_pin.sym} 1100 1120 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=mp_amp_casr l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l129 lab=vtrim}
C {lab_pin.sym} 1420 0 0 0 {name=l130 lab=vcp}
C {lab_pin.sym} 1460 -30 0 1 {name=l131 lab=fr}
C {lab_pin.sym} 1460 0 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=mn_amp_casl l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l133 lab=cl}
C {lab_pin.sym} 1420 160 0 0 {name=l134 lab=vcn}
C {lab_pin.sym} 1460 190 0 1 {name=l135 lab=gl}
C {lab_pin.sym} 1460 160 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=mn_amp_casr l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l137 lab=vtrim}
C {lab_pin.sym} 1420 320 0 0 {name=l138 lab=vcn}
C {lab_pin.sym} 1460 350 0 1 {name=l139 lab=gr}
C {lab_pin.sym} 1460 320 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=mn_amp_mirl l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l141 lab=gl}
C {lab_pin.sym} 1420 480 0 0 {name=l142 lab=cl}
C {lab_pin.sym} 1460 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 640 0 0 {name=mn_amp_mirr l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l145 lab=gr}
C {lab_pin.sym} 1420 640 0 0 {name=l146 lab=cl}
C {lab_pin.sym} 1460 670 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1460 640 0 1 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 800 0 0 {name=r_zero w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 770 0 1 {name=l149 lab=rep}
C {lab_pin.sym} 1440 830 0 1 {name=l150 lab=rzm}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=c_zero model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 930 0 1 {name=l151 lab=rzm}
C {lab_pin.sym} 1440 990 0 1 {name=l152 lab=vtrim}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=mn_buf_tail l=9u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l153 lab=btn}
C {lab_pin.sym} 1420 1120 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1460 1150 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1460 1120 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=mn_buf_inl l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l157 lab=bfl}
C {lab_pin.sym} 1780 0 0 0 {name=l158 lab=dump}
C {lab_pin.sym} 1820 30 0 1 {name=l159 lab=btn}
C {lab_pin.sym} 1820 0 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=mn_buf_inr l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l161 lab=bfr}
C {lab_pin.sym} 1780 160 0 0 {name=l162 lab=out}
C {lab_pin.sym} 1820 190 0 1 {name=l163 lab=btn}
C {lab_pin.sym} 1820 160 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=mp_buf_tail l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 1 {name=l165 lab=btp}
C {lab_pin.sym} 1780 320 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 1820 290 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 320 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=mp_buf_inl l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l169 lab=bgl}
C {lab_pin.sym} 1780 480 0 0 {name=l170 lab=dump}
C {lab_pin.sym} 1820 450 0 1 {name=l171 lab=btp}
C {lab_pin.sym} 1820 480 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 640 0 0 {name=mp_buf_inr l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l173 lab=bgr}
C {lab_pin.sym} 1780 640 0 0 {name=l174 lab=out}
C {lab_pin.sym} 1820 610 0 1 {name=l175 lab=btp}
C {lab_pin.sym} 1820 640 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=mp_buf_srcl l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l177 lab=bfl}
C {lab_pin.sym} 1780 800 0 0 {name=l178 lab=vbp}
C {lab_pin.sym} 1820 770 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=mp_buf_srcr l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l181 lab=bfr}
C {lab_pin.sym} 1780 960 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 1820 930 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1820 960 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=mp_buf_casl l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 1 {name=l185 lab=bcl}
C {lab_pin.sym} 1780 1120 0 0 {name=l186 lab=vcp}
C {lab_pin.sym} 1820 1090 0 1 {name=l187 lab=bfl}
C {lab_pin.sym} 1820 1120 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=mp_buf_casr l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l189 lab=gbuf}
C {lab_pin.sym} 2140 0 0 0 {name=l190 lab=vcp}
C {lab_pin.sym} 2180 -30 0 1 {name=l191 lab=bfr}
C {lab_pin.sym} 2180 0 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=mn_buf_casl l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 130 0 1 {name=l193 lab=bcl}
C {lab_pin.sym} 2140 160 0 0 {name=l194 lab=vcn}
C {lab_pin.sym} 2180 190 0 1 {name=l195 lab=bgl}
C {lab_pin.sym} 2180 160 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=mn_buf_casr l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 290 0 1 {name=l197 lab=gbuf}
C {lab_pin.sym} 2140 320 0 0 {name=l198 lab=vcn}
C {lab_pin.sym} 2180 350 0 1 {name=l199 lab=bgr}
C {lab_pin.sym} 2180 320 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 480 0 0 {name=mn_buf_mirl l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 450 0 1 {name=l201 lab=bgl}
C {lab_pin.sym} 2140 480 0 0 {name=l202 lab=bcl}
C {lab_pin.sym} 2180 510 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2180 480 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 640 0 0 {name=mn_buf_mirr l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 610 0 1 {name=l205 lab=bgr}
C {lab_pin.sym} 2140 640 0 0 {name=l206 lab=bcl}
C {lab_pin.sym} 2180 670 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2180 640 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=mp_buf_out l=0.35u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 830 0 1 {name=l209 lab=dump}
C {lab_pin.sym} 2140 800 0 0 {name=l210 lab=gbuf}
C {lab_pin.sym} 2180 770 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2180 800 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=mn_buf_sink l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l213 lab=dump}
C {lab_pin.sym} 2140 960 0 0 {name=l214 lab=ibias}
C {lab_pin.sym} 2180 990 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2180 960 0 1 {name=l216 lab=vss}
C {sg13g2_pr/rppd.sym} 2160 1120 0 0 {name=r_buf_comp w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1090 0 1 {name=l217 lab=dump}
C {lab_pin.sym} 2160 1150 0 1 {name=l218 lab=bcz}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=c_buf_comp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l219 lab=gbuf}
C {lab_pin.sym} 2520 30 0 1 {name=l220 lab=bcz}
C {sg13g2_pr/cap_cmim.sym} 2520 160 0 0 {name=c_dump model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l221 lab=dump}
C {lab_pin.sym} 2520 190 0 1 {name=l222 lab=vss}
