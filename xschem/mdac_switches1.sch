v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_switches1: reference, feedback, top-plate and preset switches of stage 1} -300 -400 0 0 0.4 0.4 {}
T {UP, MID and DOWN are gated with AMPLIFY here. The P side takes VREFP on UP and the N side VREFN, and DOWN swaps them.
The feedback and VCM switches sit near mid-rail, where a transmission gate is weakest at ss and -40 C, so they are the widest.} -300 -350 0 0 0.2 0.2 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=VDDD sim_pinnumber=1}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=VSSD sim_pinnumber=2}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=CSP sim_pinnumber=3}
C {iopin.sym} -300 -130 0 0 {name=p4 lab=CFP sim_pinnumber=4}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=VXP sim_pinnumber=5}
C {iopin.sym} -300 -70 0 0 {name=p6 lab=OUTP sim_pinnumber=6}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=CSN sim_pinnumber=7}
C {iopin.sym} -300 -10 0 0 {name=p8 lab=CFN sim_pinnumber=8}
C {iopin.sym} -300 20 0 0 {name=p9 lab=VXN sim_pinnumber=9}
C {iopin.sym} -300 50 0 0 {name=p10 lab=OUTN sim_pinnumber=10}
C {iopin.sym} -300 80 0 0 {name=p11 lab=VREFP sim_pinnumber=11}
C {iopin.sym} -300 110 0 0 {name=p12 lab=VCM sim_pinnumber=12}
C {iopin.sym} -300 140 0 0 {name=p13 lab=VREFN sim_pinnumber=13}
C {iopin.sym} -300 170 0 0 {name=p14 lab=VTOP sim_pinnumber=14}
C {ipin.sym} -300 200 0 0 {name=p15 lab=TOP sim_pinnumber=15}
C {ipin.sym} -300 230 0 0 {name=p16 lab=AMPLIFY sim_pinnumber=16}
C {ipin.sym} -300 260 0 0 {name=p17 lab=UP sim_pinnumber=17}
C {ipin.sym} -300 290 0 0 {name=p18 lab=MID sim_pinnumber=18}
C {ipin.sym} -300 320 0 0 {name=p19 lab=DOWN sim_pinnumber=19}
C {ipin.sym} -300 350 0 0 {name=p20 lab=PRESET sim_pinnumber=20}
T {control buffers} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {W 4u: 40u of PMOS gates in 60 ps} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {W 2u: opens the PMOS side fast, so the sampling edge is sharp} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l9 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 140 -30 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 30 0 1 {name=l11 sig_type=std_logic lab=top_t}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {W 4u: as the first stage} 160 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 90 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l13 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 140 60 0 1 {name=l14 sig_type=std_logic lab=top_t}
C {lab_pin.sym} 140 120 0 1 {name=l15 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 140 90 0 1 {name=l16 sig_type=std_logic lab=VSSD}
T {W 2u: 40u of NMOS gates in 60 ps} 160 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=VDDD}
T {W 8u: 80u of PMOS gates in 80 ps} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l21 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 320 60 0 1 {name=l22 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 320 120 0 1 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 320 90 0 1 {name=l24 sig_type=std_logic lab=VSSD}
T {W 4u: half the PMOS} 340 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l25 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 440 -30 0 1 {name=l26 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 30 0 1 {name=l27 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 440 0 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {W 8u: 80u of NMOS gates in 80 ps} 460 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 90 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l29 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 440 60 0 1 {name=l30 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 440 120 0 1 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 90 0 1 {name=l32 sig_type=std_logic lab=VSSD}
T {W 4u: half the PMOS} 460 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 620 -30 0 1 {name=l34 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=VDDD}
T {W 4u: drives the 8u pull-up and the next inverter} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 90 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 90 0 0 {name=l37 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 620 60 0 1 {name=l38 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 620 120 0 1 {name=l39 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 90 0 1 {name=l40 sig_type=std_logic lab=VSSD}
T {W 2u: half the PMOS} 640 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l41 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 740 -30 0 1 {name=l42 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 740 30 0 1 {name=l43 sig_type=std_logic lab=preset_t}
C {lab_pin.sym} 740 0 0 1 {name=l44 sig_type=std_logic lab=VDDD}
T {W 2u: drives the 4u pull-down} 760 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 90 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 90 0 0 {name=l45 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 740 60 0 1 {name=l46 sig_type=std_logic lab=preset_t}
C {lab_pin.sym} 740 120 0 1 {name=l47 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 740 90 0 1 {name=l48 sig_type=std_logic lab=VSSD}
T {W 1u: half the PMOS} 760 80 0 0 0.15 0.15 {}
T {decision gating} 900 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l49 sig_type=std_logic lab=UP}
C {lab_pin.sym} 920 -30 0 1 {name=l50 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=VDDD}
T {W 2u: NAND of UP and AMPLIFY, drives 30u of PMOS gates} 940 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l53 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 1040 -30 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1040 30 0 1 {name=l55 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1040 0 0 1 {name=l56 sig_type=std_logic lab=VDDD}
T {W 2u: as its pair} 1060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 90 0 0 {name=l57 sig_type=std_logic lab=UP}
C {lab_pin.sym} 920 60 0 1 {name=l58 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 920 120 0 1 {name=l59 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 920 90 0 1 {name=l60 sig_type=std_logic lab=VSSD}
T {W 2u: series pair} 940 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 180 0 0 {name=l61 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 920 150 0 1 {name=l62 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 920 210 0 1 {name=l63 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 920 180 0 1 {name=l64 sig_type=std_logic lab=VSSD}
T {W 2u: series pair} 940 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l65 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1160 -30 0 1 {name=l66 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1160 30 0 1 {name=l67 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 1160 0 0 1 {name=l68 sig_type=std_logic lab=VDDD}
T {W 4u: drives 30u of NMOS gates} 1180 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 90 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l69 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1160 60 0 1 {name=l70 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 1160 120 0 1 {name=l71 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1160 90 0 1 {name=l72 sig_type=std_logic lab=VSSD}
T {W 2u: half the PMOS} 1180 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l73 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1340 -30 0 1 {name=l74 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 30 0 1 {name=l75 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1340 0 0 1 {name=l76 sig_type=std_logic lab=VDDD}
T {W 4u: NAND of MID and AMPLIFY, drives 80u of PMOS gates} 1360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l77 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 1460 -30 0 1 {name=l78 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1460 30 0 1 {name=l79 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1460 0 0 1 {name=l80 sig_type=std_logic lab=VDDD}
T {W 4u: as its pair} 1480 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 90 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 90 0 0 {name=l81 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1340 60 0 1 {name=l82 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1340 120 0 1 {name=l83 sig_type=std_logic lab=mid_mid}
C {lab_pin.sym} 1340 90 0 1 {name=l84 sig_type=std_logic lab=VSSD}
T {W 4u: series pair} 1360 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 180 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 180 0 0 {name=l85 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 1340 150 0 1 {name=l86 sig_type=std_logic lab=mid_mid}
C {lab_pin.sym} 1340 210 0 1 {name=l87 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1340 180 0 1 {name=l88 sig_type=std_logic lab=VSSD}
T {W 4u: series pair} 1360 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M23 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l89 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l90 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1580 30 0 1 {name=l91 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 1580 0 0 1 {name=l92 sig_type=std_logic lab=VDDD}
T {W 8u: drives 80u of NMOS gates} 1600 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 90 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 90 0 0 {name=l93 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1580 60 0 1 {name=l94 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 1580 120 0 1 {name=l95 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1580 90 0 1 {name=l96 sig_type=std_logic lab=VSSD}
T {W 4u: half the PMOS} 1600 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 0 {name=l97 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 1760 -30 0 1 {name=l98 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1760 30 0 1 {name=l99 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 1760 0 0 1 {name=l100 sig_type=std_logic lab=VDDD}
T {W 2u: NAND of DOWN and AMPLIFY, drives 30u of PMOS gates} 1780 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 0 0 0 {name=l101 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 1880 -30 0 1 {name=l102 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1880 30 0 1 {name=l103 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 1880 0 0 1 {name=l104 sig_type=std_logic lab=VDDD}
T {W 2u: as its pair} 1900 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 90 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l105 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 1760 60 0 1 {name=l106 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 1760 120 0 1 {name=l107 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 1760 90 0 1 {name=l108 sig_type=std_logic lab=VSSD}
T {W 2u: series pair} 1780 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 180 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 180 0 0 {name=l109 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 1760 150 0 1 {name=l110 sig_type=std_logic lab=down_mid}
C {lab_pin.sym} 1760 210 0 1 {name=l111 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1760 180 0 1 {name=l112 sig_type=std_logic lab=VSSD}
T {W 2u: series pair} 1780 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 0 {name=l113 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 2000 -30 0 1 {name=l114 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2000 30 0 1 {name=l115 sig_type=std_logic lab=down_t}
C {lab_pin.sym} 2000 0 0 1 {name=l116 sig_type=std_logic lab=VDDD}
T {W 4u: drives 30u of NMOS gates} 2020 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 90 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 90 0 0 {name=l117 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 2000 60 0 1 {name=l118 sig_type=std_logic lab=down_t}
C {lab_pin.sym} 2000 120 0 1 {name=l119 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 2000 90 0 1 {name=l120 sig_type=std_logic lab=VSSD}
T {W 2u: half the PMOS} 2020 80 0 0 0.15 0.15 {}
T {top-plate, feedback and preset switches} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M31 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l121 sig_type=std_logic lab=top_t}
C {lab_pin.sym} 20 370 0 1 {name=l122 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 20 430 0 1 {name=l123 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 400 0 1 {name=l124 sig_type=std_logic lab=VSSD}
T {W 20u: 2.3 kohm at VTOP 0.49 V, ss, -40 C, so VX settles in 6 tau of 0.8 ns} 40 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 400 0 0 {name=M32 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 400 0 0 {name=l125 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 140 370 0 1 {name=l126 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 140 430 0 1 {name=l127 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 140 400 0 1 {name=l128 sig_type=std_logic lab=VDDD}
T {W 20u: matches the NMOS so their charge cancels} 160 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M33 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l129 sig_type=std_logic lab=top_t}
C {lab_pin.sym} 320 370 0 1 {name=l130 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 320 430 0 1 {name=l131 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 400 0 1 {name=l132 sig_type=std_logic lab=VSSD}
T {W 20u: mirror of the P side} 340 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=M34 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 400 0 0 {name=l133 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 440 370 0 1 {name=l134 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 440 430 0 1 {name=l135 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 440 400 0 1 {name=l136 sig_type=std_logic lab=VDDD}
T {W 20u: mirror of the P side} 460 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M35 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l137 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 620 370 0 1 {name=l138 sig_type=std_logic lab=CFP}
C {lab_pin.sym} 620 430 0 1 {name=l139 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 400 0 1 {name=l140 sig_type=std_logic lab=VSSD}
T {W 40u: feedback switch, mid-rail at the stop; wider adds more than 40 fF to OUT} 640 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M36 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l141 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 740 370 0 1 {name=l142 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 740 430 0 1 {name=l143 sig_type=std_logic lab=CFP}
C {lab_pin.sym} 740 400 0 1 {name=l144 sig_type=std_logic lab=VDDD}
T {W 40u: as the NMOS, carries the upper half of the range} 760 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M37 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l145 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 920 370 0 1 {name=l146 sig_type=std_logic lab=CFN}
C {lab_pin.sym} 920 430 0 1 {name=l147 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 400 0 1 {name=l148 sig_type=std_logic lab=VSSD}
T {W 40u: mirror of the P side} 940 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=M38 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 400 0 0 {name=l149 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1040 370 0 1 {name=l150 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1040 430 0 1 {name=l151 sig_type=std_logic lab=CFN}
C {lab_pin.sym} 1040 400 0 1 {name=l152 sig_type=std_logic lab=VDDD}
T {W 40u: mirror of the P side} 1060 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M39 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l153 sig_type=std_logic lab=preset_t}
C {lab_pin.sym} 1220 370 0 1 {name=l154 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 430 0 1 {name=l155 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1220 400 0 1 {name=l156 sig_type=std_logic lab=VSSD}
T {W 4u: 0.4 pF from VCM to ground within the 0.35 ns preset} 1240 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 400 0 0 {name=M40 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 400 0 0 {name=l157 sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1340 370 0 1 {name=l158 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 430 0 1 {name=l159 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1340 400 0 1 {name=l160 sig_type=std_logic lab=VDDD}
T {W 8u: the NMOS pull-down in the other direction} 1360 390 0 0 0.15 0.15 {}
T {reference switches} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M41 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l161 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 20 670 0 1 {name=l162 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 20 730 0 1 {name=l163 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 700 0 1 {name=l164 sig_type=std_logic lab=VSSD}
T {W 10u: VREFP is above mid-rail, so the PMOS leads} 40 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 700 0 0 {name=M42 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 700 0 0 {name=l165 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 140 670 0 1 {name=l166 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 140 730 0 1 {name=l167 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 140 700 0 1 {name=l168 sig_type=std_logic lab=VDDD}
T {W 20u: about 0.5 kohm at 0.74 V, ss, -40 C} 160 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M43 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l169 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 320 670 0 1 {name=l170 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 320 730 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 700 0 1 {name=l172 sig_type=std_logic lab=VSSD}
T {W 40u: VCM is mid-rail, as wide as the feedback switch} 340 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=M44 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 700 0 0 {name=l173 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 440 670 0 1 {name=l174 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 440 730 0 1 {name=l175 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 440 700 0 1 {name=l176 sig_type=std_logic lab=VDDD}
T {W 40u: as the NMOS} 460 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M45 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l177 sig_type=std_logic lab=down_t}
C {lab_pin.sym} 620 670 0 1 {name=l178 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 620 730 0 1 {name=l179 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 620 700 0 1 {name=l180 sig_type=std_logic lab=VSSD}
T {W 20u: about 0.3 kohm at 0.34 V, ss, -40 C} 640 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=M46 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l181 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 740 670 0 1 {name=l182 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 740 730 0 1 {name=l183 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 740 700 0 1 {name=l184 sig_type=std_logic lab=VDDD}
T {W 10u: VREFN is below mid-rail, so the NMOS leads} 760 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M47 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l185 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 920 670 0 1 {name=l186 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 920 730 0 1 {name=l187 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 920 700 0 1 {name=l188 sig_type=std_logic lab=VSSD}
T {W 20u: mirror of the P-side VREFN switch} 940 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 700 0 0 {name=M48 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 700 0 0 {name=l189 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1040 670 0 1 {name=l190 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1040 730 0 1 {name=l191 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1040 700 0 1 {name=l192 sig_type=std_logic lab=VDDD}
T {W 10u: mirror of the P-side VREFN switch} 1060 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M49 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l193 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 1220 670 0 1 {name=l194 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1220 730 0 1 {name=l195 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 700 0 1 {name=l196 sig_type=std_logic lab=VSSD}
T {W 40u: mirror of the P side} 1240 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 700 0 0 {name=M50 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 700 0 0 {name=l197 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1340 670 0 1 {name=l198 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1340 730 0 1 {name=l199 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1340 700 0 1 {name=l200 sig_type=std_logic lab=VDDD}
T {W 40u: mirror of the P side} 1360 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M51 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l201 sig_type=std_logic lab=down_t}
C {lab_pin.sym} 1520 670 0 1 {name=l202 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1520 730 0 1 {name=l203 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1520 700 0 1 {name=l204 sig_type=std_logic lab=VSSD}
T {W 10u: mirror of the P-side VREFP switch} 1540 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 700 0 0 {name=M52 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 700 0 0 {name=l205 sig_type=std_logic lab=down_b}
C {lab_pin.sym} 1640 670 0 1 {name=l206 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1640 730 0 1 {name=l207 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1640 700 0 1 {name=l208 sig_type=std_logic lab=VDDD}
T {W 20u: mirror of the P-side VREFP switch} 1660 690 0 0 0.15 0.15 {}
T {wire loads} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l209 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 0 1030 0 1 {name=l210 sig_type=std_logic lab=VSSD}
T {estimated 10 fF, VX from array to switches and detector} 40 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l211 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 300 1030 0 1 {name=l212 sig_type=std_logic lab=VSSD}
T {estimated 10 fF, as VXP} 340 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l213 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 1030 0 1 {name=l214 sig_type=std_logic lab=VSSD}
T {estimated 20 fF, OUT to ramp source and next stage} 640 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l215 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 1030 0 1 {name=l216 sig_type=std_logic lab=VSSD}
T {estimated 20 fF, as OUTP} 940 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l217 sig_type=std_logic lab=top_t}
C {lab_pin.sym} 1200 1030 0 1 {name=l218 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 1240 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l219 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1500 1030 0 1 {name=l220 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 1540 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l221 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 1800 1030 0 1 {name=l222 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 1840 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l223 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 2100 1030 0 1 {name=l224 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 2140 990 0 0 0.15 0.15 {}
