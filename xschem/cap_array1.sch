v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array1: Cs and Cf of stage 1, four units each} -400 -300 0 0 0.4 0.4 {}
T {Unit 4.945 x 4.945u is 37.5 fF, so four units give 150 fF.
Top plates (PLUS) face VX, whose parasitic matters most.
Units are separate instances so that each draws its own mismatch.
VX and bottom-plate wire loads are placed in mdac_switches1.} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=CSP sim_pinnumber=1}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=CFP sim_pinnumber=2}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=CSN sim_pinnumber=3}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=CFN sim_pinnumber=4}
C {iopin.sym} -400 20 0 0 {name=p5 lab=VXP sim_pinnumber=5}
C {iopin.sym} -400 50 0 0 {name=p6 lab=VXN sim_pinnumber=6}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=CSP}
T {Cs P unit} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 120 30 0 1 {name=l4 sig_type=std_logic lab=CSP}
T {Cs P unit} 140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=CSP}
T {Cs P unit} 260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 360 30 0 1 {name=l8 sig_type=std_logic lab=CSP}
T {Cs P unit} 380 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C5 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l9 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 0 180 0 1 {name=l10 sig_type=std_logic lab=CFP}
T {Cf P unit} 20 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 150 0 0 {name=C6 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l11 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 120 180 0 1 {name=l12 sig_type=std_logic lab=CFP}
T {Cf P unit} 140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=C7 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 120 0 1 {name=l13 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 240 180 0 1 {name=l14 sig_type=std_logic lab=CFP}
T {Cf P unit} 260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 150 0 0 {name=C8 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l15 sig_type=std_logic lab=VXP}
C {lab_pin.sym} 360 180 0 1 {name=l16 sig_type=std_logic lab=CFP}
T {Cf P unit} 380 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C9 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=CSN}
T {Cs N unit} 20 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=C10 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l19 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 120 330 0 1 {name=l20 sig_type=std_logic lab=CSN}
T {Cs N unit} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=C11 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l21 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 240 330 0 1 {name=l22 sig_type=std_logic lab=CSN}
T {Cs N unit} 260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=C12 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 270 0 1 {name=l23 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 360 330 0 1 {name=l24 sig_type=std_logic lab=CSN}
T {Cs N unit} 380 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C13 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l25 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 0 480 0 1 {name=l26 sig_type=std_logic lab=CFN}
T {Cf N unit} 20 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 450 0 0 {name=C14 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l27 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 120 480 0 1 {name=l28 sig_type=std_logic lab=CFN}
T {Cf N unit} 140 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 450 0 0 {name=C15 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 420 0 1 {name=l29 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 240 480 0 1 {name=l30 sig_type=std_logic lab=CFN}
T {Cf N unit} 260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 450 0 0 {name=C16 model=cap_cmim w=4.945e-6 l=4.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 420 0 1 {name=l31 sig_type=std_logic lab=VXN}
C {lab_pin.sym} 360 480 0 1 {name=l32 sig_type=std_logic lab=CFN}
T {Cf N unit} 380 440 0 0 0.15 0.15 {}
