v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_buffer.sch   non-inverting switch-gate driver} 0 -280 0 0 0.5 0.5 {}
T {W 0.6u/1.4u: 4 fF input load on the logic} -60 180 0 0 0.25 0.25 {}
T {W 2u/5u: 100 fF switch gate in 0.16 ns at tt} 180 180 0 0 0.25 0.25 {}
T {ports} -260 -200 0 0 0.3 0.3 {}
C {ipin.sym} -220 -160 0 0 {name=p1 lab=VDDD}
C {ipin.sym} -220 -130 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -220 -100 0 0 {name=p3 lab=A}
C {opin.sym} -140 -70 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -40 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -70 2 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 60 -40 2 0 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -40 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -10 2 0 {name=l4 sig_type=std_logic lab=AB}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 70 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 40 2 0 {name=l5 sig_type=std_logic lab=AB}
C {lab_pin.sym} 60 70 2 0 {name=l6 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 100 2 0 {name=l8 sig_type=std_logic lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=M3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -70 2 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 -40 2 0 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 240 -40 0 0 {name=l11 sig_type=std_logic lab=AB}
C {lab_pin.sym} 280 -10 2 0 {name=l12 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 70 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 2 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 70 2 0 {name=l14 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 240 70 0 0 {name=l15 sig_type=std_logic lab=AB}
C {lab_pin.sym} 280 100 2 0 {name=l16 sig_type=std_logic lab=VSSD}
