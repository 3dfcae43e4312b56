v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   bias currents, cascode gates and VCMX
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
T {Every mirror unit is a 2 um finger at L 0.3 um (NMOS) or 4 um (PMOS), so the stage
currents are finger ratios of the 20 uA reference. The references are plain diodes and
every branch is fed from IBIAS, so the cell needs no start-up circuit.} -400 -880 0 0 0.25 0.25 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -580 0 0 {name=p4 lab=BIASP}
C {opin.sym} -400 -540 0 0 {name=p5 lab=BIASPC}
C {opin.sym} -400 -500 0 0 {name=p6 lab=BIASN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=BIASNC}
C {opin.sym} -400 -420 0 0 {name=p8 lab=VCMX}

T {NMOS reference} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W 8u L 0.3u: 4 units, 20 uA reference} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=1e-6 l=20e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=BIASN}
T {5.3 kohm: with CN filters tail kicks} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CN model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l7 lab=BIASN}
C {lab_pin.sym} 400 330 0 1 {name=l8 lab=VSSA}
T {0.94 pF: holds BIASN when detectors switch} 440 280 0 0 0.2 0.2 {}

T {PMOS reference} 760 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP0 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=BIASP}
C {lab_pin.sym} 820 -270 0 1 {name=l11 lab=BIASP}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDDA}
T {W 16u L 0.3u: 4 units, 20 uA} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=0.3u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=BIASP}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=BIASN}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VSSA}
T {W 6u L 0.3u: 3 units, P side matches N at Vds 0.5 V} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1200 -270 0 1 {name=l18 lab=BIASP}
T {0.94 pF: holds BIASP when sources switch} 1240 -320 0 0 0.2 0.2 {}

T {Cascode gates} 1560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP1 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l20 lab=BIASP}
C {lab_pin.sym} 1620 -270 0 1 {name=l21 lab=BIASNC}
C {lab_pin.sym} 1620 -300 0 1 {name=l22 lab=VDDA}
T {W 16u L 0.3u: 20 uA into MN2} 1660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=BIASNC}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=BIASNC}
C {lab_pin.sym} 1620 30 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l26 lab=VSSA}
T {W 0.6u L 0.8u: NMOS mains at Vds 0.1-0.2 V} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CNC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l27 lab=BIASNC}
C {lab_pin.sym} 1600 330 0 1 {name=l28 lab=VSSA}
T {0.34 pF: cascode gate decoupling} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MP2 l=0.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l30 lab=BIASPC}
C {lab_pin.sym} 2420 -270 0 1 {name=l31 lab=BIASPC}
C {lab_pin.sym} 2420 -300 0 1 {name=l32 lab=VDDA}
T {W 2u L 0.6u: PMOS mains at Vds 0.15-0.25 V} 2460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN3 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 lab=BIASPC}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=BIASN}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=VSSA}
T {W 8u L 0.3u: 20 uA out of MP2} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CPC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 2400 330 0 1 {name=l38 lab=BIASPC}
T {0.34 pF: cascode gate decoupling} 2440 280 0 0 0.2 0.2 {}

T {VCMX divider} 3160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3200 -300 0 0 {name=R1 w=0.5e-6 l=2.9e-6 model=rppd body=VSSA spiceprefix=X b=6 m=1}
C {lab_pin.sym} 3200 -330 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 3200 -270 0 1 {name=l40 lab=VCMX}
T {7 segments: top of the 7:18 split, 0.72 VDDA} 3240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R2 w=0.5e-6 l=2.9e-6 model=rppd body=VSSA spiceprefix=X b=17 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l41 lab=VCMX}
C {lab_pin.sym} 3200 30 0 1 {name=l42 lab=VSSA}
T {18 segments of the same unit} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 300 0 0 {name=CX model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l43 lab=VCMX}
C {lab_pin.sym} 3200 330 0 1 {name=l44 lab=VSSA}
T {1.36 pF: absorbs top-plate switch charge} 3240 280 0 0 0.2 0.2 {}

T {Estimated wire loads} 3560 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3600 -300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 1 {name=l45 lab=BIASN}
C {lab_pin.sym} 3600 -270 0 1 {name=l46 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3800 -300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 -330 0 1 {name=l47 lab=BIASP}
C {lab_pin.sym} 3800 -270 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l49 lab=BIASNC}
C {lab_pin.sym} 3600 30 0 1 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l51 lab=BIASPC}
C {lab_pin.sym} 3800 30 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 1 {name=l53 lab=VCMX}
C {lab_pin.sym} 3600 330 0 1 {name=l54 lab=VSSA}
T {20 fF each: lines to the three stages} 3560 400 0 0 0.2 0.2 {}
