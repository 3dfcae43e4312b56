v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ramp_source.sch   coarse and fine output ramp sources
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
T {Each source is main, switch, cascode. The switch sits between main and cascode,
so only the cascode drain loads OUT.} -400 -880 0 0 0.25 0.25 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=COARSE}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=FINE}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=BIASP}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=BIASPC}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=BIASN}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=BIASNC}

T {Switch drivers} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=COARSE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=cb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=COARSE}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSSA}
T {4u/2u: fast edge on the 16u coarse PMOS switch} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=c}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=c}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VSSA}
T {4u/2u: fast edge on the 8u coarse NMOS switch} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=FINE}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=fb}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=fb}
C {lab_pin.sym} -20 960 0 0 {name=l22 lab=FINE}
C {lab_pin.sym} 20 990 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 960 0 1 {name=l24 lab=VSSA}
T {1u/0.5u: fine switches are small} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=f}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l29 lab=f}
C {lab_pin.sym} -20 1360 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 20 1390 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 1360 0 1 {name=l32 lab=VSSA}
T {1u/0.5u: drives the 2u fine NMOS switch} 60 1260 0 0 0.2 0.2 {}

T {Coarse source on OUTP} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC l=0.3u w=120u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=BIASP}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=pc1}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VDDA}
T {W 120u L 0.3u: 30 units, 100 uA at ss_cold with the diode bias} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPCS l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=pc1}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=cb}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=pc2}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VDDA}
T {W 24u: about 20 mV at 150 uA} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPCC l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=pc2}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=BIASPC}
C {lab_pin.sym} 620 430 0 1 {name=l43 lab=OUTP}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=VDDA}
T {W 48u L 0.13u: short for low drain load on OUTP} 660 380 0 0 0.2 0.2 {}

T {Coarse sink on OUTN} 560 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNCC l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=BIASNC}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=nc2}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=VSSA}
T {W 24u L 0.13u: short for low drain load on OUTN} 660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNCS l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l49 lab=nc2}
C {lab_pin.sym} 580 900 0 0 {name=l50 lab=c}
C {lab_pin.sym} 620 930 0 1 {name=l51 lab=nc1}
C {lab_pin.sym} 620 900 0 1 {name=l52 lab=VSSA}
T {W 12u: about 10 mV at 150 uA} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNC l=0.3u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l53 lab=nc1}
C {lab_pin.sym} 580 1100 0 0 {name=l54 lab=BIASN}
C {lab_pin.sym} 620 1130 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 620 1100 0 1 {name=l56 lab=VSSA}
T {W 60u L 0.3u: 30 units, 100 uA at ss_cold} 660 1080 0 0 0.2 0.2 {}

T {Fine sink on OUTP} 1360 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNFC l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=BIASNC}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=nf2}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSSA}
T {W 4.8u L 0.13u: coarse cascode density} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNFS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=nf2}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=f}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=nf1}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSSA}
T {W 2u: under 15 mV at 30 uA} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNF l=0.3u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l65 lab=nf1}
C {lab_pin.sym} 1380 400 0 0 {name=l66 lab=BIASN}
C {lab_pin.sym} 1420 430 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1420 400 0 1 {name=l68 lab=VSSA}
T {W 12u L 0.3u: 6 units, one fifth of coarse} 1460 380 0 0 0.2 0.2 {}

T {Fine source on OUTN} 1360 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPF l=0.3u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1380 700 0 0 {name=l70 lab=BIASP}
C {lab_pin.sym} 1420 730 0 1 {name=l71 lab=pf1}
C {lab_pin.sym} 1420 700 0 1 {name=l72 lab=VDDA}
T {W 24u L 0.3u: 6 units, one fifth of coarse} 1460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPFS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l73 lab=pf1}
C {lab_pin.sym} 1380 900 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 1420 930 0 1 {name=l75 lab=pf2}
C {lab_pin.sym} 1420 900 0 1 {name=l76 lab=VDDA}
T {W 4u: under 15 mV at 30 uA} 1460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPFC l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l77 lab=pf2}
C {lab_pin.sym} 1380 1100 0 0 {name=l78 lab=BIASPC}
C {lab_pin.sym} 1420 1130 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 1420 1100 0 1 {name=l80 lab=VDDA}
T {W 9.6u L 0.13u: coarse cascode density} 1460 1080 0 0 0.2 0.2 {}

T {Estimated wire loads} 2560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 2600 30 0 1 {name=l82 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 2800 30 0 1 {name=l84 lab=VSSA}
T {5 fF each: OUT routes to Cf and stage 2} 2560 100 0 0 0.2 0.2 {}
