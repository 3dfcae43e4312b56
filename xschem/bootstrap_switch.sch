v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap_switch: bootstrapped NMOS input switches of stages 2 and 3} -300 -300 0 0 0.4 0.4 {}
T {The boost capacitor is charged to VDDD while PHI is low and lifts the gate to IN + VDDD while it is high.
The PMOS devices on the boosted node have their wells on that node, and the gate pull-down is cascoded
so that no device sees much more than VDDD.} -300 -250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=VDDD sim_pinnumber=1}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=VSSD sim_pinnumber=2}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=CS sim_pinnumber=4}
C {iopin.sym} -300 0 0 0 {name=p5 lab=CF sim_pinnumber=5}
C {ipin.sym} -300 30 0 0 {name=p6 lab=PHI sim_pinnumber=6}
T {clock buffer} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {W 1u: drives 3 gates} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l5 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VSSD}
T {W 0.5u: half the PMOS} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l9 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 140 -30 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 30 0 1 {name=l11 sig_type=std_logic lab=phi_t}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {W 2u: drives 2 gates} 160 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 90 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l13 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 140 60 0 1 {name=l14 sig_type=std_logic lab=phi_t}
C {lab_pin.sym} 140 120 0 1 {name=l15 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 140 90 0 1 {name=l16 sig_type=std_logic lab=VSSD}
T {W 1u: half the PMOS} 160 80 0 0 0.15 0.15 {}
T {switches} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=CS}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=VSSD}
T {W 20u: 25 ohm spread over 0.31..0.77 V at ss_cold} 340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 120 0 1 {name=l22 sig_type=std_logic lab=CF}
C {lab_pin.sym} 320 180 0 1 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 150 0 1 {name=l24 sig_type=std_logic lab=VSSD}
T {W 20u: same as the Cs switch} 340 140 0 0 0.15 0.15 {}
T {boost} 600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -30 0 1 {name=l26 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VSSD}
T {W 2u: lifts the capacitor bottom to IN in 0.1 ns} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l29 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 620 120 0 1 {name=l30 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 180 0 1 {name=l31 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 620 150 0 1 {name=l32 sig_type=std_logic lab=VSSD}
T {W 2u: discharges the capacitor bottom} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -30 0 1 {name=l34 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=top}
T {W 2u: recharges the capacitor within the off phase} 940 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l37 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 920 120 0 1 {name=l38 sig_type=std_logic lab=top}
C {lab_pin.sym} 920 180 0 1 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 150 0 1 {name=l40 sig_type=std_logic lab=top}
T {W 6u: charges the switch gates in 0.1 ns} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VSSD}
T {W 1u: holds the PMOS gate at IN} 1240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l45 sig_type=std_logic lab=phi_t}
C {lab_pin.sym} 1220 120 0 1 {name=l46 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1220 180 0 1 {name=l47 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1220 150 0 1 {name=l48 sig_type=std_logic lab=VSSD}
T {W 1u: starts the turn-on} 1240 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 sig_type=std_logic lab=phi_t}
C {lab_pin.sym} 1220 270 0 1 {name=l50 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 330 0 1 {name=l51 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1220 300 0 1 {name=l52 sig_type=std_logic lab=VDDD}
T {W 1u: turns the gate PMOS off} 1240 290 0 0 0.15 0.15 {}
T {gate pull-down} 1500 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l53 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 -30 0 1 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=VSSD}
T {W 2u: cascode, keeps Vds of the pull-down under VDDD} 1540 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l57 sig_type=std_logic lab=phi_b}
C {lab_pin.sym} 1520 120 0 1 {name=l58 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1520 180 0 1 {name=l59 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1520 150 0 1 {name=l60 sig_type=std_logic lab=VSSD}
T {W 2u: opens the switches in 0.1 ns} 1540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=17.265e-6 l=17.265e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 1800 30 0 1 {name=l62 sig_type=std_logic lab=bottom}
T {17.265u square, 450 fF: about 5 x the boosted node, so Vgs is near 0.85 VDDD} 1840 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1800 180 0 1 {name=l64 sig_type=std_logic lab=VSSD}
T {estimated 3 fF, gate line to both switches} 1840 140 0 0 0.15 0.15 {}
