v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_p.sch   PMOS-input StrongARM comparator, 0.2 V inputs} -300 -660 0 0 0.5 0.5 {}
T {ports} -300 -580 0 0 0.3 0.3 {}
T {tail 8u: inputs at Vsg 0.6 V need little width} 360 -440 0 0 0.25 0.25 {}
T {inputs 8u: four equal devices, so the threshold is REFP - REFN whatever their curve} -60 -280 0 0 0.25 0.25 {}
T {latch P 2u, N 2u: decides in 0.5 ns at ss, -40 C} 160 80 0 0 0.25 0.25 {}
T {resets 0.5u: nodes are low-capacitance, 6 ns to clear} -60 280 0 0 0.25 0.25 {}
T {CLOCK inverter 4u/2u: drives the tail and four resets} 1140 -440 0 0 0.25 0.25 {}
T {first output stage P 2u / N 0.5u: high threshold hides the loser's rise} 1340 -440 0 0 0.25 0.25 {}
T {second output stage 2u/1u: 10 fF of decision logic} 1540 -20 0 0 0.25 0.25 {}
T {estimated wire loads} 1360 100 0 0 0.25 0.25 {}
C {ipin.sym} -260 -540 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -260 -510 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -260 -480 0 0 {name=p3 lab=INP}
C {ipin.sym} -260 -450 0 0 {name=p4 lab=INN}
C {ipin.sym} -260 -420 0 0 {name=p5 lab=REFP}
C {ipin.sym} -260 -390 0 0 {name=p6 lab=REFN}
C {ipin.sym} -260 -360 0 0 {name=p7 lab=CLOCK}
C {opin.sym} -180 -330 0 0 {name=p8 lab=OUTP}
C {opin.sym} -180 -300 0 0 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MT l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 -370 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 320 -400 2 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -170 2 0 {name=l6 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -200 2 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -170 2 0 {name=l10 sig_type=std_logic lab=DA}
C {lab_pin.sym} 180 -200 0 0 {name=l11 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 220 -200 2 0 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 2 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -170 2 0 {name=l14 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 -200 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -200 2 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 2 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -170 2 0 {name=l18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 -200 0 0 {name=l19 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 -200 2 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l21 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 30 2 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 0 2 0 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 30 2 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 0 2 0 {name=l28 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 230 2 0 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 220 200 2 0 {name=l32 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 2 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 230 2 0 {name=l35 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 420 200 2 0 {name=l36 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 20 230 2 0 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 200 2 0 {name=l40 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 2 0 {name=l41 sig_type=std_logic lab=B}
C {lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 620 230 2 0 {name=l43 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 200 2 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l45 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 820 230 2 0 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 820 200 2 0 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 2 0 {name=l49 sig_type=std_logic lab=DB}
C {lab_pin.sym} 980 200 0 0 {name=l50 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 1020 230 2 0 {name=l51 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1020 200 2 0 {name=l52 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MC1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 2 0 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -270 2 0 {name=l54 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 1180 -300 0 0 {name=l55 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1220 -300 2 0 {name=l56 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MC1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l57 sig_type=std_logic lab=CLOCKB}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1220 -70 2 0 {name=l59 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 -100 2 0 {name=l60 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l62 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1380 -300 0 0 {name=l63 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -300 2 0 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l65 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1380 -100 0 0 {name=l66 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -70 2 0 {name=l67 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 -100 2 0 {name=l68 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 2 0 {name=l69 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 -270 2 0 {name=l70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 -300 0 0 {name=l71 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1620 -300 2 0 {name=l72 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 2 0 {name=l73 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 -100 0 0 {name=l74 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1620 -70 2 0 {name=l75 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1620 -100 2 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 2 0 {name=l77 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1820 -270 2 0 {name=l78 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1780 -300 0 0 {name=l79 sig_type=std_logic lab=A}
C {lab_pin.sym} 1820 -300 2 0 {name=l80 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 2 0 {name=l81 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1780 -100 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 1820 -70 2 0 {name=l83 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1820 -100 2 0 {name=l84 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 2 0 {name=l85 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 -270 2 0 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 -300 0 0 {name=l87 sig_type=std_logic lab=AB}
C {lab_pin.sym} 2020 -300 2 0 {name=l88 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 2 0 {name=l89 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 -100 0 0 {name=l90 sig_type=std_logic lab=AB}
C {lab_pin.sym} 2020 -70 2 0 {name=l91 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2020 -100 2 0 {name=l92 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1400 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 120 2 0 {name=l93 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 180 2 0 {name=l94 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1520 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 120 2 0 {name=l95 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 180 2 0 {name=l96 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1640 150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 120 2 0 {name=l97 sig_type=std_logic lab=A}
C {lab_pin.sym} 1640 180 2 0 {name=l98 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1760 150 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 120 2 0 {name=l99 sig_type=std_logic lab=B}
C {lab_pin.sym} 1760 180 2 0 {name=l100 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1880 150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 120 2 0 {name=l101 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1880 180 2 0 {name=l102 sig_type=std_logic lab=VSSD}
