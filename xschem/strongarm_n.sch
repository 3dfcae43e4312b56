v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_n.sch   NMOS-input StrongARM comparator, mid-rail inputs} -300 -560 0 0 0.5 0.5 {}
T {ports} -300 -480 0 0 0.3 0.3 {}
T {latch: P 8u beats N 6u so the losing node turns back near 0.55*VDDD} 160 -440 0 0 0.25 0.25 {}
T {resets 1u: 12 fF in a 6 ns precharge} 560 -440 0 0 0.25 0.25 {}
T {M3, M4 N 6u: regenerate in 0.1 ns at ss, -40 C} 160 -30 0 0 0.25 0.25 {}
T {inputs 48u at Vgs 0.54 V, subthreshold at ss: sets the 1 ns decision} -60 170 0 0 0.25 0.25 {}
T {tail 48u: keeps the input sources within 30 mV of VSSD} 360 300 0 0 0.25 0.25 {}
T {outputs P 1u / N 2u: low threshold hides the loser's dip} 1140 -440 0 0 0.25 0.25 {}
T {estimated wire loads} 1160 80 0 0 0.25 0.25 {}
C {ipin.sym} -260 -440 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -260 -410 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -260 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} -260 -350 0 0 {name=p4 lab=INN}
C {ipin.sym} -260 -320 0 0 {name=p5 lab=REFP}
C {ipin.sym} -260 -290 0 0 {name=p6 lab=REFN}
C {ipin.sym} -260 -260 0 0 {name=p7 lab=CLOCK}
C {opin.sym} -180 -230 0 0 {name=p8 lab=OUTP}
C {opin.sym} -180 -200 0 0 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -270 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=CLOCK}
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
C {lab_pin.sym} 580 -300 0 0 {name=l15 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 620 -300 2 0 {name=l16 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 2 0 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 -270 2 0 {name=l18 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 -300 0 0 {name=l19 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 820 -300 2 0 {name=l20 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 2 0 {name=l21 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1020 -270 2 0 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} 980 -300 0 0 {name=l23 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1020 -300 2 0 {name=l24 sig_type=std_logic lab=VDDD}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l33 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 130 2 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 100 2 0 {name=l36 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1B l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 2 0 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 180 100 0 0 {name=l38 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 220 130 2 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 100 2 0 {name=l40 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2A l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 100 0 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 130 2 0 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 100 2 0 {name=l44 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2B l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 100 0 0 {name=l46 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 130 2 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 100 2 0 {name=l48 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MT l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l50 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 320 330 2 0 {name=l51 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 320 300 2 0 {name=l52 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 2 0 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 -270 2 0 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 -300 0 0 {name=l55 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -300 2 0 {name=l56 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -70 2 0 {name=l59 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 -100 2 0 {name=l60 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l61 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l62 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 -300 0 0 {name=l63 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -300 2 0 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 -100 0 0 {name=l66 sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 -70 2 0 {name=l67 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1420 -100 2 0 {name=l68 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 120 2 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 180 2 0 {name=l70 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1320 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 120 2 0 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 180 2 0 {name=l72 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1440 150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 120 2 0 {name=l73 sig_type=std_logic lab=A}
C {lab_pin.sym} 1440 180 2 0 {name=l74 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1560 150 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 120 2 0 {name=l75 sig_type=std_logic lab=B}
C {lab_pin.sym} 1560 180 2 0 {name=l76 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1680 150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 120 2 0 {name=l77 sig_type=std_logic lab=CLOCK}
C {lab_pin.sym} 1680 180 2 0 {name=l78 sig_type=std_logic lab=VSSD}
