v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_switch: stage 1 input transmission gates} -300 -300 0 0 0.4 0.4 {}
T {The input sits at 0 to 0.4 V, so the NMOS carries the current and the PMOS only helps at the top.
Each gate polarity comes from its own phase through one inverter, so both edges see one gate delay.} -300 -250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDDD sim_pinnumber=1}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=VSSD sim_pinnumber=2}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -300 0 0 0 {name=p5 lab=CSP sim_pinnumber=5}
C {iopin.sym} -300 30 0 0 {name=p6 lab=CFP sim_pinnumber=6}
C {iopin.sym} -300 60 0 0 {name=p7 lab=CSN sim_pinnumber=7}
C {iopin.sym} -300 90 0 0 {name=p8 lab=CFN sim_pinnumber=8}
C {ipin.sym} -300 120 0 0 {name=p9 lab=PHI sim_pinnumber=9}
C {ipin.sym} -300 150 0 0 {name=p10 lab=PHI_B sim_pinnumber=10}
T {gate drivers} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {W 8u: 80u of NMOS gates in 50 ps} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l5 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {W 4u: half the PMOS} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 260 -30 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {W 4u: 16u of PMOS gates} 280 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 90 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 260 60 0 1 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 260 120 0 1 {name=l15 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 260 90 0 1 {name=l16 sig_type=std_logic lab=VSSD}
T {W 4u: turns the switches on as fast as the NMOS side} 280 80 0 0 0.15 0.15 {}
T {P side} 600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 620 -30 0 1 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSSD}
T {W 20u: 0.5 kohm at 0.4 V, ss, -40 C, under 0.1 ns on 150 fF} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l21 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 120 0 1 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 180 0 1 {name=l23 sig_type=std_logic lab=CSP}
C {lab_pin.sym} 620 150 0 1 {name=l24 sig_type=std_logic lab=VDDD}
T {W 4u: helps only near 0.4 V at ff} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 920 -30 0 1 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=CFP}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VSSD}
T {W 20u: as the Cs switch} 940 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 920 120 0 1 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 180 0 1 {name=l31 sig_type=std_logic lab=CFP}
C {lab_pin.sym} 920 150 0 1 {name=l32 sig_type=std_logic lab=VDDD}
T {W 4u: as the Cs switch} 940 140 0 0 0.15 0.15 {}
T {N side} 600 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l33 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 620 270 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 330 0 1 {name=l35 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=VSSD}
T {W 20u: mirror of the P side} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l37 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 420 0 1 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 480 0 1 {name=l39 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 620 450 0 1 {name=l40 sig_type=std_logic lab=VDDD}
T {W 4u: mirror of the P side} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l41 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 920 270 0 1 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 330 0 1 {name=l43 sig_type=std_logic lab=CFN}
C {lab_pin.sym} 920 300 0 1 {name=l44 sig_type=std_logic lab=VSSD}
T {W 20u: mirror of the P side} 940 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l45 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 920 420 0 1 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 480 0 1 {name=l47 sig_type=std_logic lab=CFN}
C {lab_pin.sym} 920 450 0 1 {name=l48 sig_type=std_logic lab=VDDD}
T {W 4u: mirror of the P side} 940 440 0 0 0.15 0.15 {}
T {wire loads} 1300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l49 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1300 30 0 1 {name=l50 sig_type=std_logic lab=VSSD}
T {estimated 10 fF, input line to both switches} 1340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 150 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 120 0 1 {name=l51 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 180 0 1 {name=l52 sig_type=std_logic lab=VSSD}
T {estimated 10 fF, input line to both switches} 1340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l53 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1300 330 0 1 {name=l54 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 1340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 450 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 420 0 1 {name=l55 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1300 480 0 1 {name=l56 sig_type=std_logic lab=VSSD}
T {estimated 5 fF, gate line} 1340 440 0 0 0.15 0.15 {}
