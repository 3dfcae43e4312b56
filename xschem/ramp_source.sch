v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ramp_source.sch   coarse and fine ramp current sources
------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
T {The coarse mirrors hang on the cascode gate lines, where they run in strong inversion
with little gate area, so their switching leaves BIASP and BIASN, which set the fine
current of every stage, in place. They have no cascode: their current needs no
accuracy, and a cascode's source node would keep feeding OUT after the switch opens.
The fine sources are cascoded and small, so little charge follows the stop.} -400 -1080 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=COARSE}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=FINE}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=BIASP}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=BIASPC}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=BIASN}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=BIASNC}

T {Switch drivers} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=COARSE}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=cb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDA}
T {active-low coarse gate, PMOS switch} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=cb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=COARSE}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSA}
T {fast fall of cb starts the source} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=c}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VDDA}
T {active-high coarse gate, NMOS switch} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l13 lab=c}
C {lab_pin.sym} -20 1000 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 20 1030 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 1000 0 1 {name=l16 lab=VSSA}
T {matches I2P} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MI3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=FINE}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=fb}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VDDA}
T {active-low fine gate, PMOS switch} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MI3N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=fb}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=FINE}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSSA}
T {matches I3P} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 480 600 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 520 630 0 1 {name=l27 lab=f}
C {lab_pin.sym} 520 600 0 1 {name=l28 lab=VDDA}
T {active-high fine gate, NMOS switch} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l29 lab=f}
C {lab_pin.sym} 480 1000 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 520 1030 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 520 1000 0 1 {name=l32 lab=VSSA}
T {matches I4P} 560 1060 0 0 0.2 0.2 {}
T {Coarse sources} 1760 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPC l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1780 -200 0 0 {name=l34 lab=BIASPC}
C {lab_pin.sym} 1820 -170 0 1 {name=l35 lab=pc}
C {lab_pin.sym} 1820 -200 0 1 {name=l36 lab=VDDA}
T {W 10u on BIASPC: about 0.5 V/ns a side} 1860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPCS l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l37 lab=pc}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=cb}
C {lab_pin.sym} 1820 230 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 1820 200 0 1 {name=l40 lab=VDDA}
T {switch, drop under 30 mV} 1860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNC l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l41 lab=nc}
C {lab_pin.sym} 1780 600 0 0 {name=l42 lab=BIASNC}
C {lab_pin.sym} 1820 630 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1820 600 0 1 {name=l44 lab=VSSA}
T {W 2.4u on BIASNC: matches the PMOS at tt} 1860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNCS l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1780 1000 0 0 {name=l46 lab=c}
C {lab_pin.sym} 1820 1030 0 1 {name=l47 lab=nc}
C {lab_pin.sym} 1820 1000 0 1 {name=l48 lab=VSSA}
T {switch, drop under 30 mV} 1860 1060 0 0 0.2 0.2 {}
T {Fine sources} 3060 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=MNF l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l49 lab=nf1}
C {lab_pin.sym} 3080 -200 0 0 {name=l50 lab=BIASN}
C {lab_pin.sym} 3120 -170 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 3120 -200 0 1 {name=l52 lab=VSSA}
T {10 NMOS units: 50 uA into OUT loaded by the next stage's Cs and Cf, VX near 56 mV/ns; 8 forced stage 2 at tt} 3160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=MNFS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 1 {name=l53 lab=nf2}
C {lab_pin.sym} 3080 200 0 0 {name=l54 lab=f}
C {lab_pin.sym} 3120 230 0 1 {name=l55 lab=nf1}
C {lab_pin.sym} 3120 200 0 1 {name=l56 lab=VSSA}
T {switch scaled with the source, little charge} 3160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MNFC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 3080 600 0 0 {name=l58 lab=BIASNC}
C {lab_pin.sym} 3120 630 0 1 {name=l59 lab=nf2}
C {lab_pin.sym} 3120 600 0 1 {name=l60 lab=VSSA}
T {small cascode, small source node} 3160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1000 0 0 {name=MPF l=0.3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 970 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 3080 1000 0 0 {name=l62 lab=BIASP}
C {lab_pin.sym} 3120 1030 0 1 {name=l63 lab=pf1}
C {lab_pin.sym} 3120 1000 0 1 {name=l64 lab=VDDA}
T {10 PMOS units: matches MNF} 3160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MPFS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l65 lab=pf1}
C {lab_pin.sym} 3580 -200 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 3620 -170 0 1 {name=l67 lab=pf2}
C {lab_pin.sym} 3620 -200 0 1 {name=l68 lab=VDDA}
T {switch scaled with the source, little charge} 3660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MPFC l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l69 lab=pf2}
C {lab_pin.sym} 3580 200 0 0 {name=l70 lab=BIASPC}
C {lab_pin.sym} 3620 230 0 1 {name=l71 lab=OUTN}
C {lab_pin.sym} 3620 200 0 1 {name=l72 lab=VDDA}
T {small cascode, small source node} 3660 260 0 0 0.2 0.2 {}
T {Estimated wire loads} 4360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4400 -200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 -230 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 4400 -170 0 1 {name=l74 lab=VSSA}
T {5 fF of OUT routing each} 4460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 170 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 4400 230 0 1 {name=l76 lab=VSSA}
