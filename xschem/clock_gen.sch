v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gen.sch   non-overlapping and early clock phases} -300 -560 0 0 0.5 0.5 {}
T {ports} -300 -480 0 0 0.3 0.3 {}
T {input buffer 2u/1u: 10 fF load on the CLK pad line} -60 -320 0 0 0.25 0.25 {}
T {phase NOR 8u/2u: feedback from the phase outputs sets the 0.15 ns minimum gap} 360 -320 0 0 0.25 0.25 {}
T {chain 1u/0.5u at L 0.2u: four stages give the 0.25 ns early fall} 760 -320 0 0 0.25 0.25 {}
T {late NOR 8u/2u and early inverter 2u/1u: equal rising edges on PHIx and PHIxE} 1560 -320 0 0 0.25 0.25 {}
T {drivers 12u/6u: 300 fF of switch drivers in 0.1 ns} 2360 -320 0 0 0.25 0.25 {}
T {PHI1E_B driver 6u/3u: two comparator clocks} 2760 -260 0 0 0.25 0.25 {}
T {PHI1_B inverter 4u/2u: gate drivers of the stage-1 input switch} 3360 -260 0 0 0.25 0.25 {}
T {estimated wire loads} 3000 -320 0 0 0.25 0.25 {}
C {ipin.sym} -260 -440 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -260 -410 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -260 -380 0 0 {name=p3 lab=CLK}
C {opin.sym} -180 -350 0 0 {name=p4 lab=PHI1}
C {opin.sym} -180 -320 0 0 {name=p5 lab=PHI1E}
C {opin.sym} -180 -290 0 0 {name=p6 lab=PHI2}
C {opin.sym} -180 -260 0 0 {name=p7 lab=PHI2E}
C {opin.sym} -180 -230 0 0 {name=p8 lab=PHI1E_B}
C {opin.sym} -180 -200 0 0 {name=p9 lab=PHI1_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -70 2 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 2 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 -70 2 0 {name=l10 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 -100 2 0 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 2 0 {name=l13 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 130 2 0 {name=l15 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 220 100 2 0 {name=l16 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MR1P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 2 0 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 -170 2 0 {name=l18 sig_type=std_logic lab=R1M}
C {lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 420 -200 2 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MR1P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 2 0 {name=l21 sig_type=std_logic lab=R1M}
C {lab_pin.sym} 420 -70 2 0 {name=l22 sig_type=std_logic lab=R1}
C {lab_pin.sym} 380 -100 0 0 {name=l23 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 -100 2 0 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MR1N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l25 sig_type=std_logic lab=R1}
C {lab_pin.sym} 380 100 0 0 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 420 130 2 0 {name=l27 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 420 100 2 0 {name=l28 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MR1N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l29 sig_type=std_logic lab=R1}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 620 130 2 0 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 100 2 0 {name=l32 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MC1P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l33 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -70 2 0 {name=l34 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 780 -100 0 0 {name=l35 sig_type=std_logic lab=R1}
C {lab_pin.sym} 820 -100 2 0 {name=l36 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MC1N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 2 0 {name=l37 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 780 100 0 0 {name=l38 sig_type=std_logic lab=R1}
C {lab_pin.sym} 820 130 2 0 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 820 100 2 0 {name=l40 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MC2P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 2 0 {name=l41 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 -70 2 0 {name=l42 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 980 -100 0 0 {name=l43 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 1020 -100 2 0 {name=l44 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MC2N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 2 0 {name=l45 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 980 100 0 0 {name=l46 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 1020 130 2 0 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1020 100 2 0 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MC3P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -70 2 0 {name=l50 sig_type=std_logic lab=C1C}
C {lab_pin.sym} 1180 -100 0 0 {name=l51 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1220 -100 2 0 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MC3N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 2 0 {name=l53 sig_type=std_logic lab=C1C}
C {lab_pin.sym} 1180 100 0 0 {name=l54 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1220 130 2 0 {name=l55 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 100 2 0 {name=l56 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MC4P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l57 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -70 2 0 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 -100 0 0 {name=l59 sig_type=std_logic lab=C1C}
C {lab_pin.sym} 1420 -100 2 0 {name=l60 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MC4N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 2 0 {name=l61 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 100 0 0 {name=l62 sig_type=std_logic lab=C1C}
C {lab_pin.sym} 1420 130 2 0 {name=l63 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 100 2 0 {name=l64 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MO1P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 2 0 {name=l65 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 -170 2 0 {name=l66 sig_type=std_logic lab=O1M}
C {lab_pin.sym} 1580 -200 0 0 {name=l67 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1620 -200 2 0 {name=l68 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MO1P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 2 0 {name=l69 sig_type=std_logic lab=O1M}
C {lab_pin.sym} 1620 -70 2 0 {name=l70 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1580 -100 0 0 {name=l71 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620 -100 2 0 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MO1N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 2 0 {name=l73 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1580 100 0 0 {name=l74 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1620 130 2 0 {name=l75 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1620 100 2 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MO1N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 2 0 {name=l77 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1780 100 0 0 {name=l78 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1820 130 2 0 {name=l79 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1820 100 2 0 {name=l80 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=ME1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 2 0 {name=l81 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 -70 2 0 {name=l82 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1980 -100 0 0 {name=l83 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2020 -100 2 0 {name=l84 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=ME1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 2 0 {name=l85 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1980 100 0 0 {name=l86 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2020 130 2 0 {name=l87 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2020 100 2 0 {name=l88 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MF1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 2 0 {name=l89 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2220 -70 2 0 {name=l90 sig_type=std_logic lab=E1}
C {lab_pin.sym} 2180 -100 0 0 {name=l91 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 2220 -100 2 0 {name=l92 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MF1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 2 0 {name=l93 sig_type=std_logic lab=E1}
C {lab_pin.sym} 2180 100 0 0 {name=l94 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 2220 130 2 0 {name=l95 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2220 100 2 0 {name=l96 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP1P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 2 0 {name=l97 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2420 -70 2 0 {name=l98 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2380 -100 0 0 {name=l99 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 2420 -100 2 0 {name=l100 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MP1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 2 0 {name=l101 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2380 100 0 0 {name=l102 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 2420 130 2 0 {name=l103 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2420 100 2 0 {name=l104 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MP2P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 2 0 {name=l105 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2620 -70 2 0 {name=l106 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 2580 -100 0 0 {name=l107 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 2620 -100 2 0 {name=l108 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MP2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 2 0 {name=l109 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 2580 100 0 0 {name=l110 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 2620 130 2 0 {name=l111 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2620 100 2 0 {name=l112 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MP3P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 2 0 {name=l113 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2820 -70 2 0 {name=l114 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 2780 -100 0 0 {name=l115 sig_type=std_logic lab=E1}
C {lab_pin.sym} 2820 -100 2 0 {name=l116 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MP3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 2 0 {name=l117 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 2780 100 0 0 {name=l118 sig_type=std_logic lab=E1}
C {lab_pin.sym} 2820 130 2 0 {name=l119 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2820 100 2 0 {name=l120 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MR2P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l121 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 430 2 0 {name=l122 sig_type=std_logic lab=R2M}
C {lab_pin.sym} 380 400 0 0 {name=l123 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 420 400 2 0 {name=l124 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MR2P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 2 0 {name=l125 sig_type=std_logic lab=R2M}
C {lab_pin.sym} 420 530 2 0 {name=l126 sig_type=std_logic lab=R2}
C {lab_pin.sym} 380 500 0 0 {name=l127 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 420 500 2 0 {name=l128 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MR2N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 2 0 {name=l129 sig_type=std_logic lab=R2}
C {lab_pin.sym} 380 700 0 0 {name=l130 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 420 730 2 0 {name=l131 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 420 700 2 0 {name=l132 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MR2N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 2 0 {name=l133 sig_type=std_logic lab=R2}
C {lab_pin.sym} 580 700 0 0 {name=l134 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 620 730 2 0 {name=l135 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 700 2 0 {name=l136 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MD1P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 2 0 {name=l137 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 530 2 0 {name=l138 sig_type=std_logic lab=C2A}
C {lab_pin.sym} 780 500 0 0 {name=l139 sig_type=std_logic lab=R2}
C {lab_pin.sym} 820 500 2 0 {name=l140 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MD1N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 2 0 {name=l141 sig_type=std_logic lab=C2A}
C {lab_pin.sym} 780 700 0 0 {name=l142 sig_type=std_logic lab=R2}
C {lab_pin.sym} 820 730 2 0 {name=l143 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 820 700 2 0 {name=l144 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MD2P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 2 0 {name=l145 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 530 2 0 {name=l146 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 980 500 0 0 {name=l147 sig_type=std_logic lab=C2A}
C {lab_pin.sym} 1020 500 2 0 {name=l148 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MD2N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 2 0 {name=l149 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 980 700 0 0 {name=l150 sig_type=std_logic lab=C2A}
C {lab_pin.sym} 1020 730 2 0 {name=l151 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1020 700 2 0 {name=l152 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MD3P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 2 0 {name=l153 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 530 2 0 {name=l154 sig_type=std_logic lab=C2C}
C {lab_pin.sym} 1180 500 0 0 {name=l155 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 1220 500 2 0 {name=l156 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MD3N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 2 0 {name=l157 sig_type=std_logic lab=C2C}
C {lab_pin.sym} 1180 700 0 0 {name=l158 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 1220 730 2 0 {name=l159 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 700 2 0 {name=l160 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MD4P l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 2 0 {name=l161 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 530 2 0 {name=l162 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 500 0 0 {name=l163 sig_type=std_logic lab=C2C}
C {lab_pin.sym} 1420 500 2 0 {name=l164 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MD4N l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 2 0 {name=l165 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 700 0 0 {name=l166 sig_type=std_logic lab=C2C}
C {lab_pin.sym} 1420 730 2 0 {name=l167 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 700 2 0 {name=l168 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MO2P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 2 0 {name=l169 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 430 2 0 {name=l170 sig_type=std_logic lab=O2M}
C {lab_pin.sym} 1580 400 0 0 {name=l171 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1620 400 2 0 {name=l172 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MO2P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 2 0 {name=l173 sig_type=std_logic lab=O2M}
C {lab_pin.sym} 1620 530 2 0 {name=l174 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 1580 500 0 0 {name=l175 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 500 2 0 {name=l176 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MO2N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 2 0 {name=l177 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 1580 700 0 0 {name=l178 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1620 730 2 0 {name=l179 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1620 700 2 0 {name=l180 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MO2N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 2 0 {name=l181 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 1780 700 0 0 {name=l182 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1820 730 2 0 {name=l183 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1820 700 2 0 {name=l184 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=ME2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 2 0 {name=l185 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 530 2 0 {name=l186 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 1980 500 0 0 {name=l187 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2020 500 2 0 {name=l188 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=ME2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 2 0 {name=l189 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 1980 700 0 0 {name=l190 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2020 730 2 0 {name=l191 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2020 700 2 0 {name=l192 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP4P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 2 0 {name=l193 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2420 530 2 0 {name=l194 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2380 500 0 0 {name=l195 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 2420 500 2 0 {name=l196 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MP4N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 2 0 {name=l197 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2380 700 0 0 {name=l198 sig_type=std_logic lab=O2N}
C {lab_pin.sym} 2420 730 2 0 {name=l199 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2420 700 2 0 {name=l200 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MP5P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 2 0 {name=l201 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2620 530 2 0 {name=l202 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 2580 500 0 0 {name=l203 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 2620 500 2 0 {name=l204 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MP5N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 2 0 {name=l205 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 2580 700 0 0 {name=l206 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 2620 730 2 0 {name=l207 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2620 700 2 0 {name=l208 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 -130 2 0 {name=l209 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3000 -70 2 0 {name=l210 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3120 -100 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3120 -130 2 0 {name=l211 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 3120 -70 2 0 {name=l212 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3240 -100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3240 -130 2 0 {name=l213 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 3240 -70 2 0 {name=l214 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3000 500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 470 2 0 {name=l215 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 3000 530 2 0 {name=l216 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3120 500 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3120 470 2 0 {name=l217 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 3120 530 2 0 {name=l218 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=MP6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -130 2 0 {name=l301 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 3420 -70 2 0 {name=l302 sig_type=std_logic lab=PHI1_B}
C {lab_pin.sym} 3380 -100 0 0 {name=l303 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3420 -100 2 0 {name=l304 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MP6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 70 2 0 {name=l305 sig_type=std_logic lab=PHI1_B}
C {lab_pin.sym} 3380 100 0 0 {name=l306 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 3420 130 2 0 {name=l307 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 3420 100 2 0 {name=l308 sig_type=std_logic lab=VSSD}
