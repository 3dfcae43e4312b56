v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_flash.sch   NMOS-input StrongARM for the flash, held references} -300 -560 0 0 0.5 0.5 {}
T {ports} -300 -480 0 0 0.3 0.3 {}
C {ipin.sym} -260 -440 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -260 -410 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -260 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} -260 -350 0 0 {name=p4 lab=INN}
C {ipin.sym} -260 -320 0 0 {name=p5 lab=REFP}
C {ipin.sym} -260 -290 0 0 {name=p6 lab=REFN}
C {ipin.sym} -260 -260 0 0 {name=p7 lab=CLOCK}
C {opin.sym} -180 -230 0 0 {name=p8 lab=OUTP}
C {opin.sym} -180 -200 0 0 {name=p9 lab=OUTN}
T {latch: P 8u beats N 6u so the losing node turns back near 0.55*VDDD} 160 -440 0 0 0.25 0.25 {}
T {resets 1u: 12 fF in a 6 ns precharge} 560 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -270 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 -300 2 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 2 0 {name=l5 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 -270 2 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -300 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -300 2 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 2 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 -270 2 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 -300 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -300 2 0 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 2 0 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 -270 2 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 580 -300 0 0 {name=l15 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 620 -300 2 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 2 0 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -270 2 0 {name=l18 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 -300 0 0 {name=l19 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 820 -300 2 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 2 0 {name=l21 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 -270 2 0 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} 980 -300 0 0 {name=l23 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1020 -300 2 0 {name=l24 sig_type=std_logic lab=VDDD}
T {M3, M4 N 6u: regenerate in 0.1 ns at ss, -40 C} 160 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 2 0 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -100 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -70 2 0 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 -100 2 0 {name=l28 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 2 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -70 2 0 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 -100 2 0 {name=l32 sig_type=std_logic lab=VSSD}
T {pairs 4u: decide 2 mV in about 2.5 ns at ss, -40 C, of the 6 ns the flash has} -60 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l33 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 130 2 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 100 2 0 {name=l36 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 2 0 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 180 100 0 0 {name=l38 sig_type=std_logic lab=RN}
C {lab_pin.sym} 220 130 2 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 100 2 0 {name=l40 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 100 0 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 130 2 0 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 100 2 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 100 0 0 {name=l46 sig_type=std_logic lab=RP}
C {lab_pin.sym} 620 130 2 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 100 2 0 {name=l48 sig_type=std_logic lab=VSSD}
T {tail 8u: twice one pair} 360 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MT l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l50 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 320 330 2 0 {name=l51 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 320 300 2 0 {name=l52 sig_type=std_logic lab=VSSD}
T {TAIL precharge 0.5u: the pairs start from the off state that the dummies end in} 500 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 270 2 0 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 330 2 0 {name=l54 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 300 0 0 {name=l55 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 580 300 2 0 {name=l56 sig_type=std_logic lab=VDDD}
T {dummies 4u as the pairs, source and drain on CKD: they give back the gate charge the pairs draw} -60 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 2 0 {name=l57 sig_type=std_logic lab=CKD}
C {lab_pin.sym} -20 480 0 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 510 2 0 {name=l59 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 480 2 0 {name=l60 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 2 0 {name=l61 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 180 480 0 0 {name=l62 sig_type=std_logic lab=RN}
C {lab_pin.sym} 220 510 2 0 {name=l63 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 220 480 2 0 {name=l64 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 2 0 {name=l65 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 380 480 0 0 {name=l66 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 510 2 0 {name=l67 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 420 480 2 0 {name=l68 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 2 0 {name=l69 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 580 480 0 0 {name=l70 sig_type=std_logic lab=RP}
C {lab_pin.sym} 620 510 2 0 {name=l71 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 620 480 2 0 {name=l72 sig_type=std_logic lab=VSSD}
T {held references: each tap is sampled onto its own 38 fF, the share of the 270 fF input node that one} 800 170 0 0 0.25 0.25 {}
T {comparator sees, so the input and reference pairs take the same kick and keep one common mode} 800 195 0 0 0.25 0.25 {}
T {TG 0.5u + 0.5u: little charge injection, restores the held tap in the precharge} 800 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 270 2 0 {name=l73 sig_type=std_logic lab=RP}
C {lab_pin.sym} 840 300 0 0 {name=l74 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 880 330 2 0 {name=l75 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 880 300 2 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 270 2 0 {name=l77 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1080 330 2 0 {name=l78 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1040 300 0 0 {name=l79 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1080 300 2 0 {name=l80 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 2 0 {name=l81 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1240 300 0 0 {name=l82 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1280 330 2 0 {name=l83 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1280 300 2 0 {name=l84 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 270 2 0 {name=l85 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1480 330 2 0 {name=l86 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1440 300 0 0 {name=l87 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1480 300 2 0 {name=l88 sig_type=std_logic lab=VDDD}
T {cap_cmim 5u x 5u: about 38 fF} 1600 225 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1660 300 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 270 2 0 {name=l89 sig_type=std_logic lab=RP}
C {lab_pin.sym} 1660 330 2 0 {name=l90 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cmim.sym} 1780 300 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 270 2 0 {name=l91 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1780 330 2 0 {name=l92 sig_type=std_logic lab=VSSD}
T {CKB P 1u / N 0.5u: opens the TGs, loads CLOCK with 1.5u} 800 430 0 0 0.25 0.25 {}
T {CKD P 2u / N 1u: fires the core one gate delay after the TGs open} 800 455 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 540 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 510 2 0 {name=l93 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 880 570 2 0 {name=l94 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 840 540 0 0 {name=l95 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 880 540 2 0 {name=l96 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 680 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 650 2 0 {name=l97 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 840 680 0 0 {name=l98 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 880 710 2 0 {name=l99 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 880 680 2 0 {name=l100 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 540 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 510 2 0 {name=l101 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1080 570 2 0 {name=l102 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1040 540 0 0 {name=l103 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1080 540 2 0 {name=l104 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 680 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 650 2 0 {name=l105 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1040 680 0 0 {name=l106 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1080 710 2 0 {name=l107 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1080 680 2 0 {name=l108 sig_type=std_logic lab=VSSD}
T {outputs P 1u / N 2u: low threshold hides the loser's dip} 1140 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 2 0 {name=l109 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -270 2 0 {name=l110 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 -300 0 0 {name=l111 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -300 2 0 {name=l112 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 -100 0 0 {name=l114 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -70 2 0 {name=l115 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 -100 2 0 {name=l116 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l117 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l118 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 -300 0 0 {name=l119 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -300 2 0 {name=l120 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 -100 0 0 {name=l122 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -70 2 0 {name=l123 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 -100 2 0 {name=l124 sig_type=std_logic lab=VSSD}
T {estimated wire loads} 1160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 120 2 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 180 2 0 {name=l126 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1320 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 120 2 0 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 180 2 0 {name=l128 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1440 150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 120 2 0 {name=l129 sig_type=std_logic lab=A}
C {lab_pin.sym} 1440 180 2 0 {name=l130 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1560 150 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 120 2 0 {name=l131 sig_type=std_logic lab=B}
C {lab_pin.sym} 1560 180 2 0 {name=l132 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 120 2 0 {name=l133 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1680 180 2 0 {name=l134 sig_type=std_logic lab=VSSD}
