v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decision.sch   sub-ADC decision and VALID} -300 -660 0 0 0.5 0.5 {}
T {ports} -300 -580 0 0 0.3 0.3 {}
T {ZERO inverter 1u/0.5u: drives two NAND inputs} -60 -320 0 0 0.25 0.25 {}
T {UP NAND 1.5u: stacked pull-down as fast as the pull-up} 160 -320 0 0 0.25 0.25 {}
T {DOWN NAND 1.5u: mirror of the UP gate} 760 -320 0 0 0.25 0.25 {}
T {outputs 2u/1u: 20 fF of switch logic and wire} 540 -320 0 0 0.25 0.25 {}
T {MID AOI21: stack 1.5u, PMOS 2u, reset edge not critical} 1360 -420 0 0 0.25 0.25 {}
T {VALID OAI: NMOS 1.5u sets the rising edge, PMOS 2u only resets} 1960 -520 0 0 0.25 0.25 {}
T {comparator outputs see 7u of gate each} 1960 300 0 0 0.25 0.25 {}
T {estimated wire loads} 2800 -320 0 0 0.25 0.25 {}
C {ipin.sym} -260 -540 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -260 -510 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -260 -480 0 0 {name=p3 lab=HIGHP}
C {ipin.sym} -260 -450 0 0 {name=p4 lab=HIGHN}
C {ipin.sym} -260 -420 0 0 {name=p5 lab=LOWP}
C {ipin.sym} -260 -390 0 0 {name=p6 lab=LOWN}
C {ipin.sym} -260 -360 0 0 {name=p7 lab=ZERO}
C {opin.sym} -180 -330 0 0 {name=p8 lab=UP}
C {opin.sym} -180 -300 0 0 {name=p9 lab=MID}
C {opin.sym} -180 -270 0 0 {name=p10 lab=DOWN}
C {opin.sym} -180 -240 0 0 {name=p11 lab=VALID}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -170 2 0 {name=l2 sig_type=std_logic lab=ZB}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MZN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 sig_type=std_logic lab=ZB}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MU1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 -170 2 0 {name=l10 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 180 -200 0 0 {name=l11 sig_type=std_logic lab=HIGHP}
C {lab_pin.sym} 220 -200 2 0 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MU2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 2 0 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 -170 2 0 {name=l14 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 380 -200 0 0 {name=l15 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 420 -200 2 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MU1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 2 0 {name=l17 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=HIGHP}
C {lab_pin.sym} 220 130 2 0 {name=l19 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 220 100 2 0 {name=l20 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MU2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l21 sig_type=std_logic lab=UPN}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 220 230 2 0 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 220 200 2 0 {name=l24 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MUOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 2 0 {name=l25 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 -170 2 0 {name=l26 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 620 -200 2 0 {name=l28 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MUON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l29 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 620 130 2 0 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 100 2 0 {name=l32 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MD1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 2 0 {name=l33 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -170 2 0 {name=l34 sig_type=std_logic lab=DOWNB}
C {lab_pin.sym} 780 -200 0 0 {name=l35 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 820 -200 2 0 {name=l36 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MD2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 2 0 {name=l37 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 -170 2 0 {name=l38 sig_type=std_logic lab=DOWNB}
C {lab_pin.sym} 980 -200 0 0 {name=l39 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 1020 -200 2 0 {name=l40 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MD1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 2 0 {name=l41 sig_type=std_logic lab=DOWNB}
C {lab_pin.sym} 780 100 0 0 {name=l42 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 820 130 2 0 {name=l43 sig_type=std_logic lab=DOWNN}
C {lab_pin.sym} 820 100 2 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MD2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l45 sig_type=std_logic lab=DOWNN}
C {lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 820 230 2 0 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 820 200 2 0 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MDOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 2 0 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -170 2 0 {name=l50 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 1180 -200 0 0 {name=l51 sig_type=std_logic lab=DOWNB}
C {lab_pin.sym} 1220 -200 2 0 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MDON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 2 0 {name=l53 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 1180 100 0 0 {name=l54 sig_type=std_logic lab=DOWNB}
C {lab_pin.sym} 1220 130 2 0 {name=l55 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 100 2 0 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MM1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l57 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l58 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1380 -300 0 0 {name=l59 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1420 -300 2 0 {name=l60 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MM2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 2 0 {name=l61 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1420 -170 2 0 {name=l62 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1380 -200 0 0 {name=l63 sig_type=std_logic lab=HIGHN}
C {lab_pin.sym} 1420 -200 2 0 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MM3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 2 0 {name=l65 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 1620 -170 2 0 {name=l66 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1580 -200 0 0 {name=l67 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 1620 -200 2 0 {name=l68 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MM1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 2 0 {name=l69 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1380 100 0 0 {name=l70 sig_type=std_logic lab=HIGHN}
C {lab_pin.sym} 1420 130 2 0 {name=l71 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 1420 100 2 0 {name=l72 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MM2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 2 0 {name=l73 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 1380 200 0 0 {name=l74 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 1420 230 2 0 {name=l75 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 200 2 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MM3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 2 0 {name=l77 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1580 100 0 0 {name=l78 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1620 130 2 0 {name=l79 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1620 100 2 0 {name=l80 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MMOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 2 0 {name=l81 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 -170 2 0 {name=l82 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1780 -200 0 0 {name=l83 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1820 -200 2 0 {name=l84 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MMON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 2 0 {name=l85 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1780 100 0 0 {name=l86 sig_type=std_logic lab=MIDB}
C {lab_pin.sym} 1820 130 2 0 {name=l87 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1820 100 2 0 {name=l88 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MV1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 2 0 {name=l89 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 -370 2 0 {name=l90 sig_type=std_logic lab=VALIDP}
C {lab_pin.sym} 1980 -400 0 0 {name=l91 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 2020 -400 2 0 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MV2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 2 0 {name=l93 sig_type=std_logic lab=VALIDP}
C {lab_pin.sym} 2020 -270 2 0 {name=l94 sig_type=std_logic lab=VALIDH}
C {lab_pin.sym} 1980 -300 0 0 {name=l95 sig_type=std_logic lab=HIGHP}
C {lab_pin.sym} 2020 -300 2 0 {name=l96 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MV3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 2 0 {name=l97 sig_type=std_logic lab=VALIDH}
C {lab_pin.sym} 2020 -170 2 0 {name=l98 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 1980 -200 0 0 {name=l99 sig_type=std_logic lab=HIGHN}
C {lab_pin.sym} 2020 -200 2 0 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MV4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 2 0 {name=l101 sig_type=std_logic lab=VALIDP}
C {lab_pin.sym} 2220 -270 2 0 {name=l102 sig_type=std_logic lab=VALIDL}
C {lab_pin.sym} 2180 -300 0 0 {name=l103 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 2220 -300 2 0 {name=l104 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MV5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 2 0 {name=l105 sig_type=std_logic lab=VALIDL}
C {lab_pin.sym} 2220 -170 2 0 {name=l106 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 2180 -200 0 0 {name=l107 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 2220 -200 2 0 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MV1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 2 0 {name=l109 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 1980 100 0 0 {name=l110 sig_type=std_logic lab=HIGHP}
C {lab_pin.sym} 2020 130 2 0 {name=l111 sig_type=std_logic lab=VALIDN}
C {lab_pin.sym} 2020 100 2 0 {name=l112 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MV2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 2 0 {name=l113 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 2180 100 0 0 {name=l114 sig_type=std_logic lab=HIGHN}
C {lab_pin.sym} 2220 130 2 0 {name=l115 sig_type=std_logic lab=VALIDN}
C {lab_pin.sym} 2220 100 2 0 {name=l116 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MV3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 2 0 {name=l117 sig_type=std_logic lab=VALIDN}
C {lab_pin.sym} 1980 200 0 0 {name=l118 sig_type=std_logic lab=LOWP}
C {lab_pin.sym} 2020 230 2 0 {name=l119 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2020 200 2 0 {name=l120 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MV4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 2 0 {name=l121 sig_type=std_logic lab=VALIDN}
C {lab_pin.sym} 2180 200 0 0 {name=l122 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 2220 230 2 0 {name=l123 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2220 200 2 0 {name=l124 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MV5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 2 0 {name=l125 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 2380 100 0 0 {name=l126 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 2420 130 2 0 {name=l127 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2420 100 2 0 {name=l128 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MVOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 2 0 {name=l129 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2620 -170 2 0 {name=l130 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2580 -200 0 0 {name=l131 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 2620 -200 2 0 {name=l132 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MVON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 2 0 {name=l133 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 2580 100 0 0 {name=l134 sig_type=std_logic lab=VALIDB}
C {lab_pin.sym} 2620 130 2 0 {name=l135 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2620 100 2 0 {name=l136 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 2800 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -230 2 0 {name=l137 sig_type=std_logic lab=UP}
C {lab_pin.sym} 2800 -170 2 0 {name=l138 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 2920 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2920 -230 2 0 {name=l139 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2920 -170 2 0 {name=l140 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3040 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3040 -230 2 0 {name=l141 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 3040 -170 2 0 {name=l142 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3160 -200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3160 -230 2 0 {name=l143 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 3160 -170 2 0 {name=l144 sig_type=std_logic lab=VSSD}
