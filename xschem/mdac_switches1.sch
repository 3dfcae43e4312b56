v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_switches1: reference, feedback, top-plate and preset switches of stage 1} -300 -400 0 0 0.4 0.4 {}
T {UP, MID and DOWN are gated with AMPLIFY here. The P side takes VREFP on UP and the N side VREFN, and DOWN swaps them.
The feedback and VCM switches sit near mid-rail, where a transmission gate is weakest at ss and -40 C, so they are NMOS
with a gate boosted to the tracked side plus about 0.8 VDDD, charged while they are open. Each boost ties its capacitor
bottom to the tracked side through a plain NMOS while the gate charges, because a floating bottom dips below ground.} -300 -350 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=VDDD}
T {W 4u: drives the boost pull-downs and the next inverter} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 90 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 0 {name=l21 sig_type=std_logic lab=AMPLIFY}
C {lab_pin.sym} 320 60 0 1 {name=l22 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 320 120 0 1 {name=l23 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 320 90 0 1 {name=l24 sig_type=std_logic lab=VSSD}
T {W 2u: half the PMOS} 340 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l25 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 440 -30 0 1 {name=l26 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 30 0 1 {name=l27 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 440 0 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {W 2u: drives the turn-on of two boosts} 460 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 90 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l29 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 440 60 0 1 {name=l30 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 440 120 0 1 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 440 90 0 1 {name=l32 sig_type=std_logic lab=VSSD}
T {W 1u: half the PMOS} 460 80 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l89 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l90 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1580 30 0 1 {name=l91 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 1580 0 0 1 {name=l92 sig_type=std_logic lab=VDDD}
T {W 2u: drives the turn-on of the VCM boost} 1600 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 90 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 90 0 0 {name=l93 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1580 60 0 1 {name=l94 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 1580 120 0 1 {name=l95 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1580 90 0 1 {name=l96 sig_type=std_logic lab=VSSD}
T {W 1u: half the PMOS} 1600 80 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M35 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l137 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 620 370 0 1 {name=l138 sig_type=std_logic lab=CFP}
C {lab_pin.sym} 620 430 0 1 {name=l139 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 400 0 1 {name=l140 sig_type=std_logic lab=VSSD}
T {W 28u: boosted gate, about 60 ohm at ss with Vgs near 0.8 VDDD} 640 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M37 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l145 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 920 370 0 1 {name=l146 sig_type=std_logic lab=CFN}
C {lab_pin.sym} 920 430 0 1 {name=l147 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 400 0 1 {name=l148 sig_type=std_logic lab=VSSD}
T {W 28u: mirror of the P side} 940 390 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M43 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l169 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 320 670 0 1 {name=l170 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 320 730 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 700 0 1 {name=l172 sig_type=std_logic lab=VSSD}
T {W 28u: boosted gate at VCM, as the feedback switch} 340 690 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M49 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l193 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 1220 670 0 1 {name=l194 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 1220 730 0 1 {name=l195 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 700 0 1 {name=l196 sig_type=std_logic lab=VSSD}
T {W 28u: mirror of the P side} 1240 690 0 0 0.15 0.15 {}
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
T {feedback switch P gate boost} 0 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l225 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 20 1270 0 1 {name=l226 sig_type=std_logic lab=bottom_fp}
C {lab_pin.sym} 20 1330 0 1 {name=l227 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1300 0 1 {name=l228 sig_type=std_logic lab=VSSD}
T {W 2u: lifts the capacitor bottom to OUTP in 0.1 ns} 40 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1450 0 0 {name=l229 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 20 1420 0 1 {name=l230 sig_type=std_logic lab=bottom_fp}
C {lab_pin.sym} 20 1480 0 1 {name=l231 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 1450 0 1 {name=l232 sig_type=std_logic lab=VSSD}
T {W 2u: discharges the capacitor bottom} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l233 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 20 1570 0 1 {name=l234 sig_type=std_logic lab=bottom_fp}
C {lab_pin.sym} 20 1630 0 1 {name=l235 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1600 0 1 {name=l236 sig_type=std_logic lab=VSSD}
T {W 1u: holds the capacitor bottom near OUTP while the gate charges} 40 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l237 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 320 1270 0 1 {name=l238 sig_type=std_logic lab=top_fp}
C {lab_pin.sym} 320 1330 0 1 {name=l239 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1300 0 1 {name=l240 sig_type=std_logic lab=top_fp}
T {W 2u: recharges the capacitor within the off phase} 340 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1450 0 0 {name=M57 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1450 0 0 {name=l241 sig_type=std_logic lab=ctl_fp}
C {lab_pin.sym} 320 1420 0 1 {name=l242 sig_type=std_logic lab=top_fp}
C {lab_pin.sym} 320 1480 0 1 {name=l243 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 320 1450 0 1 {name=l244 sig_type=std_logic lab=top_fp}
T {W 4u: charges the switch gates in 0.1 ns} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l245 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 620 1270 0 1 {name=l246 sig_type=std_logic lab=ctl_fp}
C {lab_pin.sym} 620 1330 0 1 {name=l247 sig_type=std_logic lab=bottom_fp}
C {lab_pin.sym} 620 1300 0 1 {name=l248 sig_type=std_logic lab=VSSD}
T {W 1u: holds the PMOS gate at OUTP} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1450 0 0 {name=l249 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 620 1420 0 1 {name=l250 sig_type=std_logic lab=ctl_fp}
C {lab_pin.sym} 620 1480 0 1 {name=l251 sig_type=std_logic lab=bottom_fp}
C {lab_pin.sym} 620 1450 0 1 {name=l252 sig_type=std_logic lab=VSSD}
T {W 1u: starts the turn-on} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l253 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 620 1570 0 1 {name=l254 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 1630 0 1 {name=l255 sig_type=std_logic lab=ctl_fp}
C {lab_pin.sym} 620 1600 0 1 {name=l256 sig_type=std_logic lab=VDDD}
T {W 1u: turns the gate PMOS off} 640 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l257 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 1270 0 1 {name=l258 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 920 1330 0 1 {name=l259 sig_type=std_logic lab=pull_fp}
C {lab_pin.sym} 920 1300 0 1 {name=l260 sig_type=std_logic lab=VSSD}
T {W 4u: cascode, keeps the pull-down within VDDD} 940 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1450 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1450 0 0 {name=l261 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 920 1420 0 1 {name=l262 sig_type=std_logic lab=pull_fp}
C {lab_pin.sym} 920 1480 0 1 {name=l263 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 920 1450 0 1 {name=l264 sig_type=std_logic lab=VSSD}
T {W 4u: opens the switches in 0.1 ns} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=C9 model=cap_cmim w=15.220e-6 l=15.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l265 sig_type=std_logic lab=top_fp}
C {lab_pin.sym} 1200 1330 0 1 {name=l266 sig_type=std_logic lab=bottom_fp}
T {15.220u square, 350 fF: about 6 x the boosted node, so Vgs is near 0.8 VDDD} 1240 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1450 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1420 0 1 {name=l267 sig_type=std_logic lab=boot_fp}
C {lab_pin.sym} 1200 1480 0 1 {name=l268 sig_type=std_logic lab=VSSD}
T {estimated 3 fF, gate line} 1240 1440 0 0 0.15 0.15 {}
T {feedback switch N gate boost} 0 1820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l269 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 20 1870 0 1 {name=l270 sig_type=std_logic lab=bottom_fn}
C {lab_pin.sym} 20 1930 0 1 {name=l271 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1900 0 1 {name=l272 sig_type=std_logic lab=VSSD}
T {W 2u: lifts the capacitor bottom to OUTN in 0.1 ns} 40 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2050 0 0 {name=l273 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 20 2020 0 1 {name=l274 sig_type=std_logic lab=bottom_fn}
C {lab_pin.sym} 20 2080 0 1 {name=l275 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 2050 0 1 {name=l276 sig_type=std_logic lab=VSSD}
T {W 2u: discharges the capacitor bottom} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l277 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 20 2170 0 1 {name=l278 sig_type=std_logic lab=bottom_fn}
C {lab_pin.sym} 20 2230 0 1 {name=l279 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 2200 0 1 {name=l280 sig_type=std_logic lab=VSSD}
T {W 1u: holds the capacitor bottom near OUTN while the gate charges} 40 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1900 0 0 {name=l281 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 320 1870 0 1 {name=l282 sig_type=std_logic lab=top_fn}
C {lab_pin.sym} 320 1930 0 1 {name=l283 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1900 0 1 {name=l284 sig_type=std_logic lab=top_fn}
T {W 2u: recharges the capacitor within the off phase} 340 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2050 0 0 {name=M67 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l285 sig_type=std_logic lab=ctl_fn}
C {lab_pin.sym} 320 2020 0 1 {name=l286 sig_type=std_logic lab=top_fn}
C {lab_pin.sym} 320 2080 0 1 {name=l287 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 320 2050 0 1 {name=l288 sig_type=std_logic lab=top_fn}
T {W 4u: charges the switch gates in 0.1 ns} 340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l289 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 620 1870 0 1 {name=l290 sig_type=std_logic lab=ctl_fn}
C {lab_pin.sym} 620 1930 0 1 {name=l291 sig_type=std_logic lab=bottom_fn}
C {lab_pin.sym} 620 1900 0 1 {name=l292 sig_type=std_logic lab=VSSD}
T {W 1u: holds the PMOS gate at OUTN} 640 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2050 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2050 0 0 {name=l293 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 620 2020 0 1 {name=l294 sig_type=std_logic lab=ctl_fn}
C {lab_pin.sym} 620 2080 0 1 {name=l295 sig_type=std_logic lab=bottom_fn}
C {lab_pin.sym} 620 2050 0 1 {name=l296 sig_type=std_logic lab=VSSD}
T {W 1u: starts the turn-on} 640 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2200 0 0 {name=l297 sig_type=std_logic lab=amp_t}
C {lab_pin.sym} 620 2170 0 1 {name=l298 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 2230 0 1 {name=l299 sig_type=std_logic lab=ctl_fn}
C {lab_pin.sym} 620 2200 0 1 {name=l300 sig_type=std_logic lab=VDDD}
T {W 1u: turns the gate PMOS off} 640 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=M71 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l301 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 1870 0 1 {name=l302 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 920 1930 0 1 {name=l303 sig_type=std_logic lab=pull_fn}
C {lab_pin.sym} 920 1900 0 1 {name=l304 sig_type=std_logic lab=VSSD}
T {W 4u: cascode, keeps the pull-down within VDDD} 940 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2050 0 0 {name=M72 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2050 0 0 {name=l305 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 920 2020 0 1 {name=l306 sig_type=std_logic lab=pull_fn}
C {lab_pin.sym} 920 2080 0 1 {name=l307 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 920 2050 0 1 {name=l308 sig_type=std_logic lab=VSSD}
T {W 4u: opens the switches in 0.1 ns} 940 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=C11 model=cap_cmim w=15.220e-6 l=15.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l309 sig_type=std_logic lab=top_fn}
C {lab_pin.sym} 1200 1930 0 1 {name=l310 sig_type=std_logic lab=bottom_fn}
T {15.220u square, 350 fF: about 6 x the boosted node, so Vgs is near 0.8 VDDD} 1240 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2050 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2020 0 1 {name=l311 sig_type=std_logic lab=boot_fn}
C {lab_pin.sym} 1200 2080 0 1 {name=l312 sig_type=std_logic lab=VSSD}
T {estimated 3 fF, gate line} 1240 2040 0 0 0.15 0.15 {}
T {VCM switches gate boost} 0 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l313 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 20 2470 0 1 {name=l314 sig_type=std_logic lab=bottom_vcm}
C {lab_pin.sym} 20 2530 0 1 {name=l315 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2500 0 1 {name=l316 sig_type=std_logic lab=VSSD}
T {W 2u: lifts the capacitor bottom to VCM in 0.1 ns} 40 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2650 0 0 {name=l317 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 20 2620 0 1 {name=l318 sig_type=std_logic lab=bottom_vcm}
C {lab_pin.sym} 20 2680 0 1 {name=l319 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 2650 0 1 {name=l320 sig_type=std_logic lab=VSSD}
T {W 2u: discharges the capacitor bottom} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l321 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 20 2770 0 1 {name=l322 sig_type=std_logic lab=bottom_vcm}
C {lab_pin.sym} 20 2830 0 1 {name=l323 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 2800 0 1 {name=l324 sig_type=std_logic lab=VSSD}
T {W 1u: holds the capacitor bottom near VCM while the gate charges} 40 2790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2500 0 0 {name=l325 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 320 2470 0 1 {name=l326 sig_type=std_logic lab=top_vcm}
C {lab_pin.sym} 320 2530 0 1 {name=l327 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 2500 0 1 {name=l328 sig_type=std_logic lab=top_vcm}
T {W 2u: recharges the capacitor within the off phase} 340 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2650 0 0 {name=M77 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2650 0 0 {name=l329 sig_type=std_logic lab=ctl_vcm}
C {lab_pin.sym} 320 2620 0 1 {name=l330 sig_type=std_logic lab=top_vcm}
C {lab_pin.sym} 320 2680 0 1 {name=l331 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 320 2650 0 1 {name=l332 sig_type=std_logic lab=top_vcm}
T {W 6u: charges the switch gates in 0.1 ns} 340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=l333 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 620 2470 0 1 {name=l334 sig_type=std_logic lab=ctl_vcm}
C {lab_pin.sym} 620 2530 0 1 {name=l335 sig_type=std_logic lab=bottom_vcm}
C {lab_pin.sym} 620 2500 0 1 {name=l336 sig_type=std_logic lab=VSSD}
T {W 1u: holds the PMOS gate at VCM} 640 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2650 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2650 0 0 {name=l337 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 620 2620 0 1 {name=l338 sig_type=std_logic lab=ctl_vcm}
C {lab_pin.sym} 620 2680 0 1 {name=l339 sig_type=std_logic lab=bottom_vcm}
C {lab_pin.sym} 620 2650 0 1 {name=l340 sig_type=std_logic lab=VSSD}
T {W 1u: starts the turn-on} 640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2800 0 0 {name=l341 sig_type=std_logic lab=mid_t}
C {lab_pin.sym} 620 2770 0 1 {name=l342 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 620 2830 0 1 {name=l343 sig_type=std_logic lab=ctl_vcm}
C {lab_pin.sym} 620 2800 0 1 {name=l344 sig_type=std_logic lab=VDDD}
T {W 1u: turns the gate PMOS off} 640 2790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=M81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2500 0 0 {name=l345 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 2470 0 1 {name=l346 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 920 2530 0 1 {name=l347 sig_type=std_logic lab=pull_vcm}
C {lab_pin.sym} 920 2500 0 1 {name=l348 sig_type=std_logic lab=VSSD}
T {W 4u: cascode, keeps the pull-down within VDDD} 940 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2650 0 0 {name=M82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2650 0 0 {name=l349 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 920 2620 0 1 {name=l350 sig_type=std_logic lab=pull_vcm}
C {lab_pin.sym} 920 2680 0 1 {name=l351 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 920 2650 0 1 {name=l352 sig_type=std_logic lab=VSSD}
T {W 4u: opens the switches in 0.1 ns} 940 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=C13 model=cap_cmim w=20.765e-6 l=20.765e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 1 {name=l353 sig_type=std_logic lab=top_vcm}
C {lab_pin.sym} 1200 2530 0 1 {name=l354 sig_type=std_logic lab=bottom_vcm}
T {20.765u square, 650 fF: about 6 x the boosted node, so Vgs is near 0.8 VDDD} 1240 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2650 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2620 0 1 {name=l355 sig_type=std_logic lab=boot_vcm}
C {lab_pin.sym} 1200 2680 0 1 {name=l356 sig_type=std_logic lab=VSSD}
T {estimated 3 fF, gate line} 1240 2640 0 0 0.15 0.15 {}
