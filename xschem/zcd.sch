v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
zcd.sch   zero-crossing detector, preamplifier into inverters
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
T {The enable switches sit in the tail drains, so the tail gates never swing and BIASN
is not kicked. o2 is held low for three slow inverter delays after ENABLE rises,
because the pair is off until the bottom plates lift the VX common mode. The pair is
balanced: a built-in offset that cancels the stop delay at one corner trips a quarter
nanosecond early at another. The second stage runs at three times its first current
so that o2 slews fast, which cuts the coarse overshoot that the fine ramp must undo.} -400 -880 0 0 0.25 0.25 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=VXP}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=VXN}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=ENABLE}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=BIASN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=TRIP}

T {Enable buffer and hold delay} -40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ME1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENABLE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=ME1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ENABLE}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSSA}
T {1u/0.5u: light load on the phase line} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=ME2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=en}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=ME2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=en}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=VSSA}
T {2u/1u: drives both tail switches} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=ME3P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=e3}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=ME3N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=e3}
C {lab_pin.sym} -20 960 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 990 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 960 0 1 {name=l24 lab=VSSA}
T {L 0.2u: slow stage of the hold delay} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=ME4P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=e3}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=e4}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=ME4N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l29 lab=e4}
C {lab_pin.sym} -20 1360 0 0 {name=l30 lab=e3}
C {lab_pin.sym} 20 1390 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 1360 0 1 {name=l32 lab=VSSA}
T {L 0.2u: slow stage of the hold delay} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ME5P l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=e4}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=e5}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=ME5N l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l37 lab=e5}
C {lab_pin.sym} -20 1760 0 0 {name=l38 lab=e4}
C {lab_pin.sym} 20 1790 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 20 1760 0 1 {name=l40 lab=VSSA}
T {L 0.2u: slow stage of the hold delay} 60 1660 0 0 0.2 0.2 {}

T {Preamplifier, rppd loads} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=8e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 600 30 0 1 {name=l42 lab=a}
T {2.1 kohm: gain near 3, keeps a and b above 0.75 V} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=1e-6 l=8e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1000 30 0 1 {name=l44 lab=b}
T {matches R1} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=a}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=VXP}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=VSSA}
T {W 20u, 5 fingers: matches M2, no built-in offset (R11)} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=b}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=VXN}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=VSSA}
T {W 20u L 0.13u: near weak inversion, low Vgs for tail headroom} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=en}
C {lab_pin.sym} 820 430 0 1 {name=l55 lab=ts}
C {lab_pin.sym} 820 400 0 1 {name=l56 lab=VSSA}
T {W 20u: under 10 mV at 200 uA} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MT l=0.3u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=ts}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=BIASN}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSSA}
T {W 72u L 0.3u: 36 units, 180 uA at tt, Vdsat near 0.1 V} 860 580 0 0 0.2 0.2 {}

T {Second stage} 1360 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=c}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=c}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=VDDA}
T {W 2u: light mirror node at 120 uA a side} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=c}
C {lab_pin.sym} 1820 30 0 1 {name=l67 lab=o2}
C {lab_pin.sym} 1820 0 0 1 {name=l68 lab=VDDA}
T {matches M5} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l69 lab=c}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1420 230 0 1 {name=l71 lab=tail2}
C {lab_pin.sym} 1420 200 0 1 {name=l72 lab=VSSA}
T {W 2u: small gate load on a and b} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=o2}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=a}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=tail2}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=VSSA}
T {matches M3} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MS2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l77 lab=tail2}
C {lab_pin.sym} 1580 400 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1620 430 0 1 {name=l79 lab=ts2}
C {lab_pin.sym} 1620 400 0 1 {name=l80 lab=VSSA}
T {W 16u: under 10 mV at 240 uA} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MT2 l=0.3u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=ts2}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=BIASN}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=VSSA}
T {W 96u L 0.3u: 48 units, 240 uA: o2 slews in 0.1 ns (R15)} 1660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l85 lab=o2}
C {lab_pin.sym} 2180 200 0 0 {name=l86 lab=e5}
C {lab_pin.sym} 2220 230 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 2220 200 0 1 {name=l88 lab=VSSA}
T {W 0.5u: holds o2 low, TRIP low while disabled} 2260 180 0 0 0.2 0.2 {}

T {Output inverters} 2560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 2580 0 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 2620 30 0 1 {name=l91 lab=o3}
C {lab_pin.sym} 2620 0 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l93 lab=o3}
C {lab_pin.sym} 2580 160 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 2620 190 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 2620 160 0 1 {name=l96 lab=VSSA}
T {2u/1u: threshold detector, small load on o2} 2660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 2580 400 0 0 {name=l98 lab=o3}
C {lab_pin.sym} 2620 430 0 1 {name=l99 lab=TRIP}
C {lab_pin.sym} 2620 400 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 560 0 0 {name=MB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 530 0 1 {name=l101 lab=TRIP}
C {lab_pin.sym} 2580 560 0 0 {name=l102 lab=o3}
C {lab_pin.sym} 2620 590 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 2620 560 0 1 {name=l104 lab=VSSA}
T {4u/2u: drives the ramp_control inputs} 2660 460 0 0 0.2 0.2 {}

T {Estimated wire loads} 3160 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l105 lab=TRIP}
C {lab_pin.sym} 3200 30 0 1 {name=l106 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l107 lab=VXP}
C {lab_pin.sym} 3400 30 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l109 lab=VXN}
C {lab_pin.sym} 3600 30 0 1 {name=l110 lab=VSSA}
T {TRIP 3 fF to ramp_control, 2 fF of VX routing each} 3160 100 0 0 0.2 0.2 {}
