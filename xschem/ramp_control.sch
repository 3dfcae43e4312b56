v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ramp_control.sch   preset, coarse, fine and DONE sequencing
------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
T {c1..c10 delay AMPLIFY. PRESET is AMPLIFY and not c5. The window c6 and not c9 samples TRIP
just after the preset. F records the coarse trip, DONE is set by the second trip, by TRIP in
the window, or by EARLY falling. prb resets both latches and gates their set inputs, so the
preset clears DONE even when it is shortest (fast corner).
TRIP drives COARSE and FINE directly, so each stops one gate after the detector.} -400 -1080 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSSD}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=AMPLIFY}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=EARLY}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=VALID}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=TRIP}
C {opin.sym} -400 -560 0 0 {name=p7 lab=PRESET}
C {opin.sym} -400 -520 0 0 {name=p8 lab=COARSE}
C {opin.sym} -400 -480 0 0 {name=p9 lab=FINE}
C {opin.sym} -400 -440 0 0 {name=p10 lab=DONE}

T {Delay chain} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=AMPLIFY}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=AMPLIFY}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSSD}
T {1u/0.5u: chain input} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MC2P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=c2}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MC2N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MC3P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC3N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=c3}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=VSSD}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MC4P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=c4}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC4N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=c4}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MC5P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=c5}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC5N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=c5}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=VSSD}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MC6P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l42 lab=c5}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=c6}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC6N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 lab=c6}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=c5}
C {lab_pin.sym} 1520 30 0 1 {name=l47 lab=VSSD}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MC7P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l50 lab=c6}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 lab=c7}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC7N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=c7}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=c6}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MC8P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 2080 -200 0 0 {name=l58 lab=c7}
C {lab_pin.sym} 2120 -170 0 1 {name=l59 lab=c8}
C {lab_pin.sym} 2120 -200 0 1 {name=l60 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MC8N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l61 lab=c8}
C {lab_pin.sym} 2080 0 0 0 {name=l62 lab=c7}
C {lab_pin.sym} 2120 30 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 2120 0 0 1 {name=l64 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MC9P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l66 lab=c8}
C {lab_pin.sym} 2420 -170 0 1 {name=l67 lab=c9}
C {lab_pin.sym} 2420 -200 0 1 {name=l68 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MC9N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l69 lab=c9}
C {lab_pin.sym} 2380 0 0 0 {name=l70 lab=c8}
C {lab_pin.sym} 2420 30 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 2420 0 0 1 {name=l72 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=MC10P l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 2680 -200 0 0 {name=l74 lab=c9}
C {lab_pin.sym} 2720 -170 0 1 {name=l75 lab=c10}
C {lab_pin.sym} 2720 -200 0 1 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MC10N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l77 lab=c10}
C {lab_pin.sym} 2680 0 0 0 {name=l78 lab=c9}
C {lab_pin.sym} 2720 30 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 2720 0 0 1 {name=l80 lab=VSSD}
T {c2..c10 0.5u/0.3u L 0.15u: about 70 ps a stage at ss_cold, c1..c5 set a 0.35 ns preset} 300 100 0 0 0.2 0.2 {}

T {Preset} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPRBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=VDDD}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=AMPLIFY}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=prb}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPRBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 280 400 0 0 {name=l86 lab=c5}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=prb}
C {lab_pin.sym} 320 400 0 1 {name=l88 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MPRBN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l89 lab=prb_s0}
C {lab_pin.sym} -20 650 0 0 {name=l90 lab=AMPLIFY}
C {lab_pin.sym} 20 680 0 1 {name=l91 lab=VSSD}
C {lab_pin.sym} 20 650 0 1 {name=l92 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MPRBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l93 lab=prb}
C {lab_pin.sym} 280 650 0 0 {name=l94 lab=c5}
C {lab_pin.sym} 320 680 0 1 {name=l95 lab=prb_s0}
C {lab_pin.sym} 320 650 0 1 {name=l96 lab=VSSD}
T {NAND2 1u/2u: fast fall, prb resets both latches} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l97 lab=VDDD}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=prb}
C {lab_pin.sym} 620 430 0 1 {name=l99 lab=PRESET}
C {lab_pin.sym} 620 400 0 1 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MPRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l101 lab=PRESET}
C {lab_pin.sym} 580 650 0 0 {name=l102 lab=prb}
C {lab_pin.sym} 620 680 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 620 650 0 1 {name=l104 lab=VSSD}
T {4u/2u: drives the preset switch buffers} 660 520 0 0 0.2 0.2 {}

T {Input inverters} 1160 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MTBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=TRIP}
C {lab_pin.sym} 1220 430 0 1 {name=l107 lab=tb}
C {lab_pin.sym} 1220 400 0 1 {name=l108 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 650 0 0 {name=MTBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l109 lab=tb}
C {lab_pin.sym} 1180 650 0 0 {name=l110 lab=TRIP}
C {lab_pin.sym} 1220 680 0 1 {name=l111 lab=VSSD}
C {lab_pin.sym} 1220 650 0 1 {name=l112 lab=VSSD}
T {2u/1u: on the second-trip path} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MEBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 1480 400 0 0 {name=l114 lab=EARLY}
C {lab_pin.sym} 1520 430 0 1 {name=l115 lab=eb}
C {lab_pin.sym} 1520 400 0 1 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=MEBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 1 {name=l117 lab=eb}
C {lab_pin.sym} 1480 650 0 0 {name=l118 lab=EARLY}
C {lab_pin.sym} 1520 680 0 1 {name=l119 lab=VSSD}
C {lab_pin.sym} 1520 650 0 1 {name=l120 lab=VSSD}
T {0.6u/0.3u: one gate load} 1560 520 0 0 0.2 0.2 {}

T {Coarse trip latch F} -40 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSFBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=c10}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=sfb}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MSFBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=VDDD}
C {lab_pin.sym} 280 1000 0 0 {name=l126 lab=TRIP}
C {lab_pin.sym} 320 1030 0 1 {name=l127 lab=sfb}
C {lab_pin.sym} 320 1000 0 1 {name=l128 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MSFBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=VDDD}
C {lab_pin.sym} 580 1000 0 0 {name=l130 lab=prb}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=sfb}
C {lab_pin.sym} 620 1000 0 1 {name=l132 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MSFBN0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l133 lab=sfb_s0}
C {lab_pin.sym} -20 1250 0 0 {name=l134 lab=c10}
C {lab_pin.sym} 20 1280 0 1 {name=l135 lab=VSSD}
C {lab_pin.sym} 20 1250 0 1 {name=l136 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MSFBN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l137 lab=sfb_s1}
C {lab_pin.sym} 280 1250 0 0 {name=l138 lab=TRIP}
C {lab_pin.sym} 320 1280 0 1 {name=l139 lab=sfb_s0}
C {lab_pin.sym} 320 1250 0 1 {name=l140 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MSFBN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l141 lab=sfb}
C {lab_pin.sym} 580 1250 0 0 {name=l142 lab=prb}
C {lab_pin.sym} 620 1280 0 1 {name=l143 lab=sfb_s1}
C {lab_pin.sym} 620 1250 0 1 {name=l144 lab=VSSD}
T {NAND3 0.6u/1.2u: set F on TRIP after the window} 60 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MFP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l145 lab=VDDD}
C {lab_pin.sym} 880 1000 0 0 {name=l146 lab=sfb}
C {lab_pin.sym} 920 1030 0 1 {name=l147 lab=f}
C {lab_pin.sym} 920 1000 0 1 {name=l148 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l149 lab=VDDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 1220 1030 0 1 {name=l151 lab=f}
C {lab_pin.sym} 1220 1000 0 1 {name=l152 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=MFN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l153 lab=f_s0}
C {lab_pin.sym} 880 1250 0 0 {name=l154 lab=sfb}
C {lab_pin.sym} 920 1280 0 1 {name=l155 lab=VSSD}
C {lab_pin.sym} 920 1250 0 1 {name=l156 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MFN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l157 lab=f}
C {lab_pin.sym} 1180 1250 0 0 {name=l158 lab=fb}
C {lab_pin.sym} 1220 1280 0 1 {name=l159 lab=f_s0}
C {lab_pin.sym} 1220 1250 0 1 {name=l160 lab=VSSD}
T {NAND2 1u/1u: latch side F} 960 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MFBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l161 lab=VDDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l162 lab=f}
C {lab_pin.sym} 1520 1030 0 1 {name=l163 lab=fb}
C {lab_pin.sym} 1520 1000 0 1 {name=l164 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MFBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l165 lab=VDDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l166 lab=prb}
C {lab_pin.sym} 1820 1030 0 1 {name=l167 lab=fb}
C {lab_pin.sym} 1820 1000 0 1 {name=l168 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MFBN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l169 lab=fb_s0}
C {lab_pin.sym} 1480 1250 0 0 {name=l170 lab=f}
C {lab_pin.sym} 1520 1280 0 1 {name=l171 lab=VSSD}
C {lab_pin.sym} 1520 1250 0 1 {name=l172 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MFBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l173 lab=fb}
C {lab_pin.sym} 1780 1250 0 0 {name=l174 lab=prb}
C {lab_pin.sym} 1820 1280 0 1 {name=l175 lab=fb_s0}
C {lab_pin.sym} 1820 1250 0 1 {name=l176 lab=VSSD}
T {NAND2 1u/1u: latch side fb, reset by prb} 1560 1320 0 0 0.2 0.2 {}

T {DONE set terms} -40 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS1BP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l177 lab=VDDD}
C {lab_pin.sym} -20 1600 0 0 {name=l178 lab=f}
C {lab_pin.sym} 20 1630 0 1 {name=l179 lab=s1b}
C {lab_pin.sym} 20 1600 0 1 {name=l180 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MS1BP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l181 lab=VDDD}
C {lab_pin.sym} 280 1600 0 0 {name=l182 lab=tb}
C {lab_pin.sym} 320 1630 0 1 {name=l183 lab=s1b}
C {lab_pin.sym} 320 1600 0 1 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MS1BP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l185 lab=VDDD}
C {lab_pin.sym} 580 1600 0 0 {name=l186 lab=prb}
C {lab_pin.sym} 620 1630 0 1 {name=l187 lab=s1b}
C {lab_pin.sym} 620 1600 0 1 {name=l188 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MS1BN0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l189 lab=s1b_s0}
C {lab_pin.sym} -20 1850 0 0 {name=l190 lab=f}
C {lab_pin.sym} 20 1880 0 1 {name=l191 lab=VSSD}
C {lab_pin.sym} 20 1850 0 1 {name=l192 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1850 0 0 {name=MS1BN1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 1 {name=l193 lab=s1b_s1}
C {lab_pin.sym} 280 1850 0 0 {name=l194 lab=tb}
C {lab_pin.sym} 320 1880 0 1 {name=l195 lab=s1b_s0}
C {lab_pin.sym} 320 1850 0 1 {name=l196 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1850 0 0 {name=MS1BN2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 1 {name=l197 lab=s1b}
C {lab_pin.sym} 580 1850 0 0 {name=l198 lab=prb}
C {lab_pin.sym} 620 1880 0 1 {name=l199 lab=s1b_s1}
C {lab_pin.sym} 620 1850 0 1 {name=l200 lab=VSSD}
T {NAND3 1u/2.5u: second trip, fast fall} 60 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MS2BP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l201 lab=VDDD}
C {lab_pin.sym} 880 1600 0 0 {name=l202 lab=c6}
C {lab_pin.sym} 920 1630 0 1 {name=l203 lab=s2b}
C {lab_pin.sym} 920 1600 0 1 {name=l204 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MS2BP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l205 lab=VDDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=c9}
C {lab_pin.sym} 1220 1630 0 1 {name=l207 lab=s2b}
C {lab_pin.sym} 1220 1600 0 1 {name=l208 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MS2BP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l209 lab=VDDD}
C {lab_pin.sym} 1480 1600 0 0 {name=l210 lab=TRIP}
C {lab_pin.sym} 1520 1630 0 1 {name=l211 lab=s2b}
C {lab_pin.sym} 1520 1600 0 1 {name=l212 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MS2BN0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l213 lab=s2b_s0}
C {lab_pin.sym} 880 1850 0 0 {name=l214 lab=c6}
C {lab_pin.sym} 920 1880 0 1 {name=l215 lab=VSSD}
C {lab_pin.sym} 920 1850 0 1 {name=l216 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MS2BN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 1 {name=l217 lab=s2b_s1}
C {lab_pin.sym} 1180 1850 0 0 {name=l218 lab=c9}
C {lab_pin.sym} 1220 1880 0 1 {name=l219 lab=s2b_s0}
C {lab_pin.sym} 1220 1850 0 1 {name=l220 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1850 0 0 {name=MS2BN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1820 0 1 {name=l221 lab=s2b}
C {lab_pin.sym} 1480 1850 0 0 {name=l222 lab=TRIP}
C {lab_pin.sym} 1520 1880 0 1 {name=l223 lab=s2b_s1}
C {lab_pin.sym} 1520 1850 0 1 {name=l224 lab=VSSD}
T {NAND3 0.6u/1.2u: TRIP already high after the preset} 960 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MS3BP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l225 lab=VDDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l226 lab=c6}
C {lab_pin.sym} 1820 1630 0 1 {name=l227 lab=s3b}
C {lab_pin.sym} 1820 1600 0 1 {name=l228 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MS3BP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l229 lab=VDDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l230 lab=eb}
C {lab_pin.sym} 2120 1630 0 1 {name=l231 lab=s3b}
C {lab_pin.sym} 2120 1600 0 1 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1850 0 0 {name=MS3BN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 1 {name=l233 lab=s3b_s0}
C {lab_pin.sym} 1780 1850 0 0 {name=l234 lab=c6}
C {lab_pin.sym} 1820 1880 0 1 {name=l235 lab=VSSD}
C {lab_pin.sym} 1820 1850 0 1 {name=l236 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1850 0 0 {name=MS3BN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1820 0 1 {name=l237 lab=s3b}
C {lab_pin.sym} 2080 1850 0 0 {name=l238 lab=eb}
C {lab_pin.sym} 2120 1880 0 1 {name=l239 lab=s3b_s0}
C {lab_pin.sym} 2120 1850 0 1 {name=l240 lab=VSSD}
T {NAND2 0.6u/0.8u: forced DONE at EARLY fall} 1860 1920 0 0 0.2 0.2 {}

T {DONE latch} -40 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MDP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=VDDD}
C {lab_pin.sym} -20 2200 0 0 {name=l242 lab=s1b}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=d}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l245 lab=VDDD}
C {lab_pin.sym} 280 2200 0 0 {name=l246 lab=s2b}
C {lab_pin.sym} 320 2230 0 1 {name=l247 lab=d}
C {lab_pin.sym} 320 2200 0 1 {name=l248 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l249 lab=VDDD}
C {lab_pin.sym} 580 2200 0 0 {name=l250 lab=s3b}
C {lab_pin.sym} 620 2230 0 1 {name=l251 lab=d}
C {lab_pin.sym} 620 2200 0 1 {name=l252 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MDP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l253 lab=VDDD}
C {lab_pin.sym} 880 2200 0 0 {name=l254 lab=db}
C {lab_pin.sym} 920 2230 0 1 {name=l255 lab=d}
C {lab_pin.sym} 920 2200 0 1 {name=l256 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2450 0 0 {name=MDN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l257 lab=d_s0}
C {lab_pin.sym} -20 2450 0 0 {name=l258 lab=s1b}
C {lab_pin.sym} 20 2480 0 1 {name=l259 lab=VSSD}
C {lab_pin.sym} 20 2450 0 1 {name=l260 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2450 0 0 {name=MDN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2420 0 1 {name=l261 lab=d_s1}
C {lab_pin.sym} 280 2450 0 0 {name=l262 lab=s2b}
C {lab_pin.sym} 320 2480 0 1 {name=l263 lab=d_s0}
C {lab_pin.sym} 320 2450 0 1 {name=l264 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2450 0 0 {name=MDN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2420 0 1 {name=l265 lab=d_s2}
C {lab_pin.sym} 580 2450 0 0 {name=l266 lab=s3b}
C {lab_pin.sym} 620 2480 0 1 {name=l267 lab=d_s1}
C {lab_pin.sym} 620 2450 0 1 {name=l268 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2450 0 0 {name=MDN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2420 0 1 {name=l269 lab=d}
C {lab_pin.sym} 880 2450 0 0 {name=l270 lab=db}
C {lab_pin.sym} 920 2480 0 1 {name=l271 lab=d_s2}
C {lab_pin.sym} 920 2450 0 1 {name=l272 lab=VSSD}
T {NAND4 2u/3u: latch side d, any set term raises it} 60 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MDBP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l273 lab=VDDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l274 lab=d}
C {lab_pin.sym} 1220 2230 0 1 {name=l275 lab=db}
C {lab_pin.sym} 1220 2200 0 1 {name=l276 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MDBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l277 lab=VDDD}
C {lab_pin.sym} 1480 2200 0 0 {name=l278 lab=prb}
C {lab_pin.sym} 1520 2230 0 1 {name=l279 lab=db}
C {lab_pin.sym} 1520 2200 0 1 {name=l280 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2450 0 0 {name=MDBN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2420 0 1 {name=l281 lab=db_s0}
C {lab_pin.sym} 1180 2450 0 0 {name=l282 lab=d}
C {lab_pin.sym} 1220 2480 0 1 {name=l283 lab=VSSD}
C {lab_pin.sym} 1220 2450 0 1 {name=l284 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2450 0 0 {name=MDBN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2420 0 1 {name=l285 lab=db}
C {lab_pin.sym} 1480 2450 0 0 {name=l286 lab=prb}
C {lab_pin.sym} 1520 2480 0 1 {name=l287 lab=db_s0}
C {lab_pin.sym} 1520 2450 0 1 {name=l288 lab=VSSD}
T {NAND2 2u/3u: db drives DONE, COARSE and FINE gates} 1260 2520 0 0 0.2 0.2 {}

T {Outputs} -40 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MYP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l289 lab=VDDD}
C {lab_pin.sym} -20 2800 0 0 {name=l290 lab=c6}
C {lab_pin.sym} 20 2830 0 1 {name=l291 lab=y}
C {lab_pin.sym} 20 2800 0 1 {name=l292 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=MYP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l293 lab=VDDD}
C {lab_pin.sym} 280 2800 0 0 {name=l294 lab=VALID}
C {lab_pin.sym} 320 2830 0 1 {name=l295 lab=y}
C {lab_pin.sym} 320 2800 0 1 {name=l296 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MYP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l297 lab=VDDD}
C {lab_pin.sym} 580 2800 0 0 {name=l298 lab=fb}
C {lab_pin.sym} 620 2830 0 1 {name=l299 lab=y}
C {lab_pin.sym} 620 2800 0 1 {name=l300 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MYP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l301 lab=VDDD}
C {lab_pin.sym} 880 2800 0 0 {name=l302 lab=db}
C {lab_pin.sym} 920 2830 0 1 {name=l303 lab=y}
C {lab_pin.sym} 920 2800 0 1 {name=l304 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3050 0 0 {name=MYN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3020 0 1 {name=l305 lab=y_s0}
C {lab_pin.sym} -20 3050 0 0 {name=l306 lab=c6}
C {lab_pin.sym} 20 3080 0 1 {name=l307 lab=VSSD}
C {lab_pin.sym} 20 3050 0 1 {name=l308 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3050 0 0 {name=MYN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3020 0 1 {name=l309 lab=y_s1}
C {lab_pin.sym} 280 3050 0 0 {name=l310 lab=VALID}
C {lab_pin.sym} 320 3080 0 1 {name=l311 lab=y_s0}
C {lab_pin.sym} 320 3050 0 1 {name=l312 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3050 0 0 {name=MYN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3020 0 1 {name=l313 lab=y_s2}
C {lab_pin.sym} 580 3050 0 0 {name=l314 lab=fb}
C {lab_pin.sym} 620 3080 0 1 {name=l315 lab=y_s1}
C {lab_pin.sym} 620 3050 0 1 {name=l316 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3050 0 0 {name=MYN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3020 0 1 {name=l317 lab=y}
C {lab_pin.sym} 880 3050 0 0 {name=l318 lab=db}
C {lab_pin.sym} 920 3080 0 1 {name=l319 lab=y_s2}
C {lab_pin.sym} 920 3050 0 1 {name=l320 lab=VSSD}
T {NAND4 1u/3u: coarse enable, fall starts the ramp} 60 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MCOP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l321 lab=VDDD}
C {lab_pin.sym} 1180 2800 0 0 {name=l322 lab=y}
C {lab_pin.sym} 1220 2830 0 1 {name=l323 lab=COARSE_s0}
C {lab_pin.sym} 1220 2800 0 1 {name=l324 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2800 0 0 {name=MCOP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l325 lab=COARSE_s0}
C {lab_pin.sym} 1480 2800 0 0 {name=l326 lab=TRIP}
C {lab_pin.sym} 1520 2830 0 1 {name=l327 lab=COARSE}
C {lab_pin.sym} 1520 2800 0 1 {name=l328 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3050 0 0 {name=MCON0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3020 0 1 {name=l329 lab=COARSE}
C {lab_pin.sym} 1180 3050 0 0 {name=l330 lab=y}
C {lab_pin.sym} 1220 3080 0 1 {name=l331 lab=VSSD}
C {lab_pin.sym} 1220 3050 0 1 {name=l332 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3050 0 0 {name=MCON1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3020 0 1 {name=l333 lab=COARSE}
C {lab_pin.sym} 1480 3050 0 0 {name=l334 lab=TRIP}
C {lab_pin.sym} 1520 3080 0 1 {name=l335 lab=VSSD}
C {lab_pin.sym} 1520 3050 0 1 {name=l336 lab=VSSD}
T {NOR2 3u/0.8u: TRIP stops the coarse ramp in one gate} 1260 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MZP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l337 lab=VDDD}
C {lab_pin.sym} 1780 2800 0 0 {name=l338 lab=f}
C {lab_pin.sym} 1820 2830 0 1 {name=l339 lab=z}
C {lab_pin.sym} 1820 2800 0 1 {name=l340 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MZP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l341 lab=VDDD}
C {lab_pin.sym} 2080 2800 0 0 {name=l342 lab=TRIP}
C {lab_pin.sym} 2120 2830 0 1 {name=l343 lab=z}
C {lab_pin.sym} 2120 2800 0 1 {name=l344 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2800 0 0 {name=MZP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 1 {name=l345 lab=VDDD}
C {lab_pin.sym} 2380 2800 0 0 {name=l346 lab=db}
C {lab_pin.sym} 2420 2830 0 1 {name=l347 lab=z}
C {lab_pin.sym} 2420 2800 0 1 {name=l348 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3050 0 0 {name=MZN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3020 0 1 {name=l349 lab=z_s0}
C {lab_pin.sym} 1780 3050 0 0 {name=l350 lab=f}
C {lab_pin.sym} 1820 3080 0 1 {name=l351 lab=VSSD}
C {lab_pin.sym} 1820 3050 0 1 {name=l352 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3050 0 0 {name=MZN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3020 0 1 {name=l353 lab=z_s1}
C {lab_pin.sym} 2080 3050 0 0 {name=l354 lab=TRIP}
C {lab_pin.sym} 2120 3080 0 1 {name=l355 lab=z_s0}
C {lab_pin.sym} 2120 3050 0 1 {name=l356 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3050 0 0 {name=MZN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3020 0 1 {name=l357 lab=z}
C {lab_pin.sym} 2380 3050 0 0 {name=l358 lab=db}
C {lab_pin.sym} 2420 3080 0 1 {name=l359 lab=z_s1}
C {lab_pin.sym} 2420 3050 0 1 {name=l360 lab=VSSD}
T {NAND3 1u/1.5u: fine while F, TRIP and not DONE} 1860 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2800 0 0 {name=MFIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2770 0 1 {name=l361 lab=VDDD}
C {lab_pin.sym} 2680 2800 0 0 {name=l362 lab=z}
C {lab_pin.sym} 2720 2830 0 1 {name=l363 lab=FINE}
C {lab_pin.sym} 2720 2800 0 1 {name=l364 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3050 0 0 {name=MFIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3020 0 1 {name=l365 lab=FINE}
C {lab_pin.sym} 2680 3050 0 0 {name=l366 lab=z}
C {lab_pin.sym} 2720 3080 0 1 {name=l367 lab=VSSD}
C {lab_pin.sym} 2720 3050 0 1 {name=l368 lab=VSSD}
T {2u/1u: drives the ramp_source fine inverter} 2760 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 2800 0 0 {name=MDOP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 2770 0 1 {name=l369 lab=VDDD}
C {lab_pin.sym} 3080 2800 0 0 {name=l370 lab=db}
C {lab_pin.sym} 3120 2830 0 1 {name=l371 lab=DONE}
C {lab_pin.sym} 3120 2800 0 1 {name=l372 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 3050 0 0 {name=MDON l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 3020 0 1 {name=l373 lab=DONE}
C {lab_pin.sym} 3080 3050 0 0 {name=l374 lab=db}
C {lab_pin.sym} 3120 3080 0 1 {name=l375 lab=VSSD}
C {lab_pin.sym} 3120 3050 0 1 {name=l376 lab=VSSD}
T {6u/3u: DONE fans out to the next stage} 3160 2920 0 0 0.2 0.2 {}

T {Estimated wire loads} 3460 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3500 2800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 2770 0 1 {name=l377 lab=DONE}
C {lab_pin.sym} 3500 2830 0 1 {name=l378 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3700 2800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3700 2770 0 1 {name=l379 lab=PRESET}
C {lab_pin.sym} 3700 2830 0 1 {name=l380 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3500 3050 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3500 3020 0 1 {name=l381 lab=COARSE}
C {lab_pin.sym} 3500 3080 0 1 {name=l382 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 3700 3050 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3700 3020 0 1 {name=l383 lab=FINE}
C {lab_pin.sym} 3700 3080 0 1 {name=l384 lab=VSSD}
T {DONE and PRESET 10 fF to the next stage and switches, COARSE and FINE 3 fF} 3460 3150 0 0 0.2 0.2 {}
