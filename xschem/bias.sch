v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   ramp, detector and VCMX bias lines
------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
T {Every mirror unit is a 2 um NMOS or 4 um PMOS finger at L 0.3 um carrying 5 uA. Each
reference is a cascoded diode whose cascode gate sits one resistor drop above its main
gate, so the references run at the drain voltage of the fine sources (about 0.2 V) and
the units match in weak inversion. Neither branch needs a start-up circuit.} -400 -1080 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -680 0 0 {name=p4 lab=BIASP}
C {opin.sym} -400 -640 0 0 {name=p5 lab=BIASPC}
C {opin.sym} -400 -600 0 0 {name=p6 lab=BIASN}
C {opin.sym} -400 -560 0 0 {name=p7 lab=BIASNC}
C {opin.sym} -400 -520 0 0 {name=p8 lab=VCMX}

T {NMOS reference} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3 w=1e-6 l=60e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=nd}
T {20 uA through it sets the mains' drain near 0.13 V} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0C l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=nd}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=n0}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=VSSA}
T {cascode replica at the fine current density} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN0 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l7 lab=n0}
C {lab_pin.sym} -20 600 0 0 {name=l8 lab=nd}
C {lab_pin.sym} 20 630 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l10 lab=VSSA}
T {W 8u L 0.3u: 4 units, 20 uA reference} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RN w=1e-6 l=20e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 0 1030 0 1 {name=l12 lab=BIASN}
T {filter with CN against tail kicks} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l13 lab=BIASN}
C {lab_pin.sym} 500 -170 0 1 {name=l14 lab=VSSA}
T {0.5 pF: holds BIASN, small enough to settle in 100 ns} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R5 w=1e-6 l=20e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 500 230 0 1 {name=l16 lab=BIASNC}
T {filter with CNC} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CNC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l17 lab=BIASNC}
C {lab_pin.sym} 500 630 0 1 {name=l18 lab=VSSA}
T {0.94 pF: cascode gate decoupling} 560 660 0 0 0.2 0.2 {}
T {PMOS reference} 1260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MN1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 1280 -200 0 0 {name=l20 lab=BIASN}
C {lab_pin.sym} 1320 -170 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 1320 -200 0 1 {name=l22 lab=VSSA}
T {W 8u L 0.3u: 4 units, 20 uA} 1360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN1C l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l23 lab=pcn}
C {lab_pin.sym} 1280 200 0 0 {name=l24 lab=BIASNC}
C {lab_pin.sym} 1320 230 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 1320 200 0 1 {name=l26 lab=VSSA}
T {cascode} 1360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R4 w=1e-6 l=50e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 1300 630 0 1 {name=l28 lab=pcn}
T {matches R3, 50u: PMOS headroom at 1.08 V} 1360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MP0C l=0.13u w=10.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l29 lab=p0}
C {lab_pin.sym} 1280 1000 0 0 {name=l30 lab=pcn}
C {lab_pin.sym} 1320 1030 0 1 {name=l31 lab=pd}
C {lab_pin.sym} 1320 1000 0 1 {name=l32 lab=VDDA}
T {cascode replica at the fine current density} 1360 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP0 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1780 -200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1820 -170 0 1 {name=l35 lab=p0}
C {lab_pin.sym} 1820 -200 0 1 {name=l36 lab=VDDA}
T {W 16u L 0.3u: 4 units, 20 uA} 1860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RP w=1e-6 l=20e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 1800 230 0 1 {name=l38 lab=BIASP}
T {filter with CP} 1860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1800 630 0 1 {name=l40 lab=BIASP}
T {0.5 pF: holds BIASP, small enough to settle in 100 ns} 1860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=R6 w=1e-6 l=20e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l41 lab=pcn}
C {lab_pin.sym} 1800 1030 0 1 {name=l42 lab=BIASPC}
T {filter with CPC} 1860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=CPC model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 2300 -170 0 1 {name=l44 lab=BIASPC}
T {0.94 pF: cascode gate decoupling} 2360 -140 0 0 0.2 0.2 {}
T {VCMX divider} 3060 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3100 -200 0 0 {name=R1 w=0.5e-6 l=2.9e-6 model=rppd body=VSSA spiceprefix=X b=6 m=1}
C {lab_pin.sym} 3100 -230 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 3100 -170 0 1 {name=l46 lab=VCMX}
T {7 segments: top of the 7:18 split, 0.72 VDDA} 3160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 200 0 0 {name=R2 w=0.5e-6 l=2.9e-6 model=rppd body=VSSA spiceprefix=X b=17 m=1}
C {lab_pin.sym} 3100 170 0 1 {name=l47 lab=VCMX}
C {lab_pin.sym} 3100 230 0 1 {name=l48 lab=VSSA}
T {18 segments of the same unit} 3160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 600 0 0 {name=CX model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 1 {name=l49 lab=VCMX}
C {lab_pin.sym} 3100 630 0 1 {name=l50 lab=VSSA}
T {1.36 pF: absorbs top-plate switch charge} 3160 660 0 0 0.2 0.2 {}
T {Estimated wire loads} 3860 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3900 -200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3900 -230 0 1 {name=l51 lab=BIASN}
C {lab_pin.sym} 3900 -170 0 1 {name=l52 lab=VSSA}
T {20 fF each: lines to the three stages} 3960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3900 170 0 1 {name=l53 lab=BIASP}
C {lab_pin.sym} 3900 230 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3900 600 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3900 570 0 1 {name=l55 lab=BIASNC}
C {lab_pin.sym} 3900 630 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3900 1000 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3900 970 0 1 {name=l57 lab=BIASPC}
C {lab_pin.sym} 3900 1030 0 1 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4400 -200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4400 -230 0 1 {name=l59 lab=VCMX}
C {lab_pin.sym} 4400 -170 0 1 {name=l60 lab=VSSA}
