v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ramp_control.sch   preset, coarse, fine and DONE sequencing
------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
T {PRESET lasts three inverter delays. TRIP is checked for the past-crossing case
from the end of PRESET until c5 falls. F is set by the coarse trip, DONE by TRIP falling
with F set, by TRIP in the window, or by EARLY low. The DONE latch holds through dl, not
through DONE, because the next stage loads DONE too heavily for a short PRESET to clear it.
hold is PRESET stretched by the slow discharge of hs, and DONE cannot rise while hold is
high, even when the window sets the latch at once. DONE clocks the next stage's comparators
or the flash, and a low pulse as short as PRESET does not reset them, so they would keep
the previous conversion's decision.
TRIP stops COARSE through one gate and FINE through two.} -400 -1080 0 0 0.25 0.25 {}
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

T {Preset timing} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=AMPLIFY}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDD}
T {1u/0.5u: light load on the phase line} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=c1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=AMPLIFY}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSSD}
T {matches C1P} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MC2P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=c2}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VDDD}
T {L 0.3u: slow stage, 0.35 ns in all} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MC2N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l13 lab=c2}
C {lab_pin.sym} -20 1000 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 20 1030 0 1 {name=l15 lab=VSSD}
C {lab_pin.sym} 20 1000 0 1 {name=l16 lab=VSSD}
T {L 0.3u: slow stage} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MC3P l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VDDD}
T {L 0.3u: slow stage} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MC3N l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=c3}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=VSSD}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=VSSD}
T {L 0.3u: slow stage} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MC4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 480 600 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 520 630 0 1 {name=l27 lab=c4}
C {lab_pin.sym} 520 600 0 1 {name=l28 lab=VDDD}
T {0.5u/0.3u: light load on c3} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MC4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l29 lab=c4}
C {lab_pin.sym} 480 1000 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 520 1030 0 1 {name=l31 lab=VSSD}
C {lab_pin.sym} 520 1000 0 1 {name=l32 lab=VSSD}
T {matches C4P} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MC5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=c4}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=c5}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=VDDD}
T {0.5u: restores c5 in the sample phase} 1060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MC5N l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=c5}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=c4}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=VSSD}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=VSSD}
T {L 3.0u: slow fall holds the window 0.3 ns past PRESET} 1060 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=AMPLIFY}
C {lab_pin.sym} 1020 630 0 1 {name=l43 lab=prb}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=VDDD}
T {NAND2: preset while AMPLIFY and c3} 1060 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 980 1000 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 1020 1030 0 1 {name=l47 lab=prb}
C {lab_pin.sym} 1020 1000 0 1 {name=l48 lab=VDDD}
T {matches PBP0} 1060 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MPBN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l49 lab=prb}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 lab=AMPLIFY}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 lab=prb_s}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 lab=VSSD}
T {stacked pair, 2u each: fast start} 1560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MPBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=prb_s}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=c3}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSSD}
T {matches PBN0} 1560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=prb}
C {lab_pin.sym} 1520 630 0 1 {name=l59 lab=PRESET}
C {lab_pin.sym} 1520 600 0 1 {name=l60 lab=VDDD}
T {4u/2u: 10 fF of PRESET wire} 1560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MPRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l61 lab=PRESET}
C {lab_pin.sym} 1480 1000 0 0 {name=l62 lab=prb}
C {lab_pin.sym} 1520 1030 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 1520 1000 0 1 {name=l64 lab=VSSD}
T {matches PRP} 1560 1060 0 0 0.2 0.2 {}
T {Trip latch F} 2760 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MTBP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 2780 -200 0 0 {name=l66 lab=TRIP}
C {lab_pin.sym} 2820 -170 0 1 {name=l67 lab=tb}
C {lab_pin.sym} 2820 -200 0 1 {name=l68 lab=VDDD}
T {1.5u/0.75u: fast TRIP fall into FINE} 2860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MTBN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l69 lab=tb}
C {lab_pin.sym} 2780 200 0 0 {name=l70 lab=TRIP}
C {lab_pin.sym} 2820 230 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 2820 200 0 1 {name=l72 lab=VSSD}
T {matches TBP} 2860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MFP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 2780 600 0 0 {name=l74 lab=PRESET}
C {lab_pin.sym} 2820 630 0 1 {name=l75 lab=f_s}
C {lab_pin.sym} 2820 600 0 1 {name=l76 lab=VDDD}
T {NOR2 pull-up, series pair} 2860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l77 lab=f_s}
C {lab_pin.sym} 2780 1000 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 2820 1030 0 1 {name=l79 lab=f}
C {lab_pin.sym} 2820 1000 0 1 {name=l80 lab=VDDD}
T {matches FP0} 2860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=MFN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l81 lab=f}
C {lab_pin.sym} 3280 -200 0 0 {name=l82 lab=PRESET}
C {lab_pin.sym} 3320 -170 0 1 {name=l83 lab=VSSD}
C {lab_pin.sym} 3320 -200 0 1 {name=l84 lab=VSSD}
T {1.5u: PRESET clears F even when short} 3360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MFN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l85 lab=f}
C {lab_pin.sym} 3280 200 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 3320 230 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 3320 200 0 1 {name=l88 lab=VSSD}
T {latch feedback} 3360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=MFBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l89 lab=VDDD}
C {lab_pin.sym} 3280 600 0 0 {name=l90 lab=f}
C {lab_pin.sym} 3320 630 0 1 {name=l91 lab=fb_s}
C {lab_pin.sym} 3320 600 0 1 {name=l92 lab=VDDD}
T {NOR2 pull-up, series pair} 3360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1000 0 0 {name=MFBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l93 lab=fb_s}
C {lab_pin.sym} 3280 1000 0 0 {name=l94 lab=TRIP}
C {lab_pin.sym} 3320 1030 0 1 {name=l95 lab=fb}
C {lab_pin.sym} 3320 1000 0 1 {name=l96 lab=VDDD}
T {matches FBP0} 3360 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -200 0 0 {name=MFBN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l97 lab=fb}
C {lab_pin.sym} 3780 -200 0 0 {name=l98 lab=TRIP}
C {lab_pin.sym} 3820 -170 0 1 {name=l99 lab=VSSD}
C {lab_pin.sym} 3820 -200 0 1 {name=l100 lab=VSSD}
T {TRIP sets F} 3860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=MFBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l101 lab=fb}
C {lab_pin.sym} 3780 200 0 0 {name=l102 lab=f}
C {lab_pin.sym} 3820 230 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 3820 200 0 1 {name=l104 lab=VSSD}
T {latch feedback} 3860 260 0 0 0.2 0.2 {}
T {DONE latch} 4560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -200 0 0 {name=MDN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l105 lab=db}
C {lab_pin.sym} 4580 -200 0 0 {name=l106 lab=prb}
C {lab_pin.sym} 4620 -170 0 1 {name=l107 lab=d_s}
C {lab_pin.sym} 4620 -200 0 1 {name=l108 lab=VSSD}
T {3u: PRESET in series with every set} 4660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=MDN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l109 lab=d_s}
C {lab_pin.sym} 4580 200 0 0 {name=l110 lab=f}
C {lab_pin.sym} 4620 230 0 1 {name=l111 lab=d_t}
C {lab_pin.sym} 4620 200 0 1 {name=l112 lab=VSSD}
T {second trip: F and TRIP low} 4660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 600 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 570 0 1 {name=l113 lab=d_t}
C {lab_pin.sym} 4580 600 0 0 {name=l114 lab=tb}
C {lab_pin.sym} 4620 630 0 1 {name=l115 lab=VSSD}
C {lab_pin.sym} 4620 600 0 1 {name=l116 lab=VSSD}
T {matches DN1} 4660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1000 0 0 {name=MDN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 970 0 1 {name=l117 lab=d_s}
C {lab_pin.sym} 4580 1000 0 0 {name=l118 lab=c5}
C {lab_pin.sym} 4620 1030 0 1 {name=l119 lab=d_w}
C {lab_pin.sym} 4620 1000 0 1 {name=l120 lab=VSSD}
T {3u: window, TRIP high after PRESET} 4660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -200 0 0 {name=MDN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -230 0 1 {name=l121 lab=d_w}
C {lab_pin.sym} 5080 -200 0 0 {name=l122 lab=TRIP}
C {lab_pin.sym} 5120 -170 0 1 {name=l123 lab=VSSD}
C {lab_pin.sym} 5120 -200 0 1 {name=l124 lab=VSSD}
T {matches DN3} 5160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 200 0 0 {name=MDN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 170 0 1 {name=l125 lab=d_s}
C {lab_pin.sym} 5080 200 0 0 {name=l126 lab=dl}
C {lab_pin.sym} 5120 230 0 1 {name=l127 lab=VSSD}
C {lab_pin.sym} 5120 200 0 1 {name=l128 lab=VSSD}
T {0.5u: holds the latch} 5160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 600 0 0 {name=MDP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 570 0 1 {name=l129 lab=VDDD}
C {lab_pin.sym} 5080 600 0 0 {name=l130 lab=prb}
C {lab_pin.sym} 5120 630 0 1 {name=l131 lab=db}
C {lab_pin.sym} 5120 600 0 1 {name=l132 lab=VDDD}
T {2u: PRESET clears DONE} 5160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1000 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 970 0 1 {name=l133 lab=VDDD}
C {lab_pin.sym} 5080 1000 0 0 {name=l134 lab=f}
C {lab_pin.sym} 5120 1030 0 1 {name=l135 lab=d_p1}
C {lab_pin.sym} 5120 1000 0 1 {name=l136 lab=VDDD}
T {dual of DN1, DN2} 5160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 1 {name=l137 lab=VDDD}
C {lab_pin.sym} 5580 -200 0 0 {name=l138 lab=tb}
C {lab_pin.sym} 5620 -170 0 1 {name=l139 lab=d_p1}
C {lab_pin.sym} 5620 -200 0 1 {name=l140 lab=VDDD}
T {dual of DN1, DN2} 5660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 200 0 0 {name=MDP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l141 lab=d_p1}
C {lab_pin.sym} 5580 200 0 0 {name=l142 lab=c5}
C {lab_pin.sym} 5620 230 0 1 {name=l143 lab=d_p2}
C {lab_pin.sym} 5620 200 0 1 {name=l144 lab=VDDD}
T {0.3u: loses to DN3 as c5 falls} 5660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 600 0 0 {name=MDP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l145 lab=d_p1}
C {lab_pin.sym} 5580 600 0 0 {name=l146 lab=TRIP}
C {lab_pin.sym} 5620 630 0 1 {name=l147 lab=d_p2}
C {lab_pin.sym} 5620 600 0 1 {name=l148 lab=VDDD}
T {dual of DN3, DN4} 5660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1000 0 0 {name=MDP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 970 0 1 {name=l149 lab=d_p2}
C {lab_pin.sym} 5580 1000 0 0 {name=l150 lab=dl}
C {lab_pin.sym} 5620 1030 0 1 {name=l151 lab=db}
C {lab_pin.sym} 5620 1000 0 1 {name=l152 lab=VDDD}
T {dual of DN5} 5660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -200 0 0 {name=MDLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -230 0 1 {name=l153 lab=VDDD}
C {lab_pin.sym} 6080 -200 0 0 {name=l154 lab=db}
C {lab_pin.sym} 6120 -170 0 1 {name=l155 lab=dl}
C {lab_pin.sym} 6120 -200 0 1 {name=l156 lab=VDDD}
T {0.5u/0.3u: latch feedback kept off the loaded DONE line} 6160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 200 0 0 {name=MDLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 170 0 1 {name=l157 lab=dl}
C {lab_pin.sym} 6080 200 0 0 {name=l158 lab=db}
C {lab_pin.sym} 6120 230 0 1 {name=l159 lab=VSSD}
C {lab_pin.sym} 6120 200 0 1 {name=l160 lab=VSSD}
T {matches DLP} 6160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 600 0 0 {name=MDOP0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 570 0 1 {name=l161 lab=do_p}
C {lab_pin.sym} 6080 600 0 0 {name=l162 lab=db}
C {lab_pin.sym} 6120 630 0 1 {name=l163 lab=DONE}
C {lab_pin.sym} 6120 600 0 1 {name=l164 lab=VDDD}
T {OAI: latched DONE once hold falls, or EARLY low} 6160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 1000 0 0 {name=MDOP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 970 0 1 {name=l165 lab=VDDD}
C {lab_pin.sym} 6080 1000 0 0 {name=l166 lab=EARLY}
C {lab_pin.sym} 6120 1030 0 1 {name=l167 lab=DONE}
C {lab_pin.sym} 6120 1000 0 1 {name=l168 lab=VDDD}
T {4u: forced DONE at the EARLY edge} 6160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -200 0 0 {name=MDON0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -230 0 1 {name=l169 lab=DONE}
C {lab_pin.sym} 6580 -200 0 0 {name=l170 lab=db}
C {lab_pin.sym} 6620 -170 0 1 {name=l171 lab=do_s}
C {lab_pin.sym} 6620 -200 0 1 {name=l172 lab=VSSD}
T {4u: the next stage's switches and comparators} 6660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 200 0 0 {name=MDON1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 170 0 1 {name=l173 lab=do_s}
C {lab_pin.sym} 6580 200 0 0 {name=l174 lab=EARLY}
C {lab_pin.sym} 6620 230 0 1 {name=l175 lab=VSSD}
C {lab_pin.sym} 6620 200 0 1 {name=l176 lab=VSSD}
T {matches DON0} 6660 260 0 0 0.2 0.2 {}
T {Ramp enables} 7360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -200 0 0 {name=MYP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -230 0 1 {name=l177 lab=VDDD}
C {lab_pin.sym} 7380 -200 0 0 {name=l178 lab=VALID}
C {lab_pin.sym} 7420 -170 0 1 {name=l179 lab=y}
C {lab_pin.sym} 7420 -200 0 1 {name=l180 lab=VDDD}
T {NAND2: VALID after PRESET} 7460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 200 0 0 {name=MYP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 170 0 1 {name=l181 lab=VDDD}
C {lab_pin.sym} 7380 200 0 0 {name=l182 lab=prb}
C {lab_pin.sym} 7420 230 0 1 {name=l183 lab=y}
C {lab_pin.sym} 7420 200 0 1 {name=l184 lab=VDDD}
T {matches YP0} 7460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 600 0 0 {name=MYN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 570 0 1 {name=l185 lab=y}
C {lab_pin.sym} 7380 600 0 0 {name=l186 lab=VALID}
C {lab_pin.sym} 7420 630 0 1 {name=l187 lab=y_s}
C {lab_pin.sym} 7420 600 0 1 {name=l188 lab=VSSD}
T {stacked pair, 2u each} 7460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 1000 0 0 {name=MYN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 970 0 1 {name=l189 lab=y_s}
C {lab_pin.sym} 7380 1000 0 0 {name=l190 lab=prb}
C {lab_pin.sym} 7420 1030 0 1 {name=l191 lab=VSSD}
C {lab_pin.sym} 7420 1000 0 1 {name=l192 lab=VSSD}
T {matches YN0} 7460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 -200 0 0 {name=MCP0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -230 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 7880 -200 0 0 {name=l194 lab=TRIP}
C {lab_pin.sym} 7920 -170 0 1 {name=l195 lab=c_s0}
C {lab_pin.sym} 7920 -200 0 1 {name=l196 lab=VDDD}
T {NOR4 pull-up, four in series, 5u each} 7960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 200 0 0 {name=MCP1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 170 0 1 {name=l197 lab=c_s0}
C {lab_pin.sym} 7880 200 0 0 {name=l198 lab=f}
C {lab_pin.sym} 7920 230 0 1 {name=l199 lab=c_s1}
C {lab_pin.sym} 7920 200 0 1 {name=l200 lab=VDDD}
T {matches CP0} 7960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 600 0 0 {name=MCP2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 570 0 1 {name=l201 lab=c_s1}
C {lab_pin.sym} 7880 600 0 0 {name=l202 lab=DONE}
C {lab_pin.sym} 7920 630 0 1 {name=l203 lab=c_s2}
C {lab_pin.sym} 7920 600 0 1 {name=l204 lab=VDDD}
T {matches CP0} 7960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 1000 0 0 {name=MCP3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 970 0 1 {name=l205 lab=c_s2}
C {lab_pin.sym} 7880 1000 0 0 {name=l206 lab=y}
C {lab_pin.sym} 7920 1030 0 1 {name=l207 lab=COARSE}
C {lab_pin.sym} 7920 1000 0 1 {name=l208 lab=VDDD}
T {y arrives last, next to the output} 7960 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 -200 0 0 {name=MCN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -230 0 1 {name=l209 lab=COARSE}
C {lab_pin.sym} 8380 -200 0 0 {name=l210 lab=y}
C {lab_pin.sym} 8420 -170 0 1 {name=l211 lab=VSSD}
C {lab_pin.sym} 8420 -200 0 1 {name=l212 lab=VSSD}
T {0.5u: no hurry} 8460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 200 0 0 {name=MCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 170 0 1 {name=l213 lab=COARSE}
C {lab_pin.sym} 8380 200 0 0 {name=l214 lab=f}
C {lab_pin.sym} 8420 230 0 1 {name=l215 lab=VSSD}
C {lab_pin.sym} 8420 200 0 1 {name=l216 lab=VSSD}
T {0.5u: no hurry} 8460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 600 0 0 {name=MCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 570 0 1 {name=l217 lab=COARSE}
C {lab_pin.sym} 8380 600 0 0 {name=l218 lab=DONE}
C {lab_pin.sym} 8420 630 0 1 {name=l219 lab=VSSD}
C {lab_pin.sym} 8420 600 0 1 {name=l220 lab=VSSD}
T {0.5u: forced stop} 8460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1000 0 0 {name=MCN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 970 0 1 {name=l221 lab=COARSE}
C {lab_pin.sym} 8380 1000 0 0 {name=l222 lab=TRIP}
C {lab_pin.sym} 8420 1030 0 1 {name=l223 lab=VSSD}
C {lab_pin.sym} 8420 1000 0 1 {name=l224 lab=VSSD}
T {1.5u: coarse trip stops COARSE in one gate} 8460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -200 0 0 {name=MFIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8920 -230 0 1 {name=l225 lab=VDDD}
C {lab_pin.sym} 8880 -200 0 0 {name=l226 lab=DONE}
C {lab_pin.sym} 8920 -170 0 1 {name=l227 lab=f_i}
C {lab_pin.sym} 8920 -200 0 1 {name=l228 lab=VDDD}
T {NOR2 pull-up, series pair} 8960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 200 0 0 {name=MFIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8920 170 0 1 {name=l229 lab=f_i}
C {lab_pin.sym} 8880 200 0 0 {name=l230 lab=tb}
C {lab_pin.sym} 8920 230 0 1 {name=l231 lab=FINE}
C {lab_pin.sym} 8920 200 0 1 {name=l232 lab=VDDD}
T {tb next to the output} 8960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8900 600 0 0 {name=MFIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8920 570 0 1 {name=l233 lab=FINE}
C {lab_pin.sym} 8880 600 0 0 {name=l234 lab=DONE}
C {lab_pin.sym} 8920 630 0 1 {name=l235 lab=VSSD}
C {lab_pin.sym} 8920 600 0 1 {name=l236 lab=VSSD}
T {0.5u: forced stop} 8960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8900 1000 0 0 {name=MFIN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8920 970 0 1 {name=l237 lab=FINE}
C {lab_pin.sym} 8880 1000 0 0 {name=l238 lab=tb}
C {lab_pin.sym} 8920 1030 0 1 {name=l239 lab=VSSD}
C {lab_pin.sym} 8920 1000 0 1 {name=l240 lab=VSSD}
T {1.5u: second trip stops FINE} 8960 1060 0 0 0.2 0.2 {}
T {DONE hold-off} 4560 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1400 0 0 {name=MHSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1370 0 1 {name=l249 lab=VDDD}
C {lab_pin.sym} 4580 1400 0 0 {name=l250 lab=prb}
C {lab_pin.sym} 4620 1430 0 1 {name=l251 lab=hs}
C {lab_pin.sym} 4620 1400 0 1 {name=l252 lab=VDDD}
T {0.5u: charges hs during PRESET} 4660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1800 0 0 {name=MHSN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1770 0 1 {name=l253 lab=hs}
C {lab_pin.sym} 4580 1800 0 0 {name=l254 lab=VDDD}
C {lab_pin.sym} 4620 1830 0 1 {name=l255 lab=VSSD}
C {lab_pin.sym} 4620 1800 0 1 {name=l256 lab=VSSD}
T {0.15u/8u: always on, its slow discharge of hs sets the hold-off} 4660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1400 0 0 {name=MHRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1370 0 1 {name=l257 lab=VDDD}
C {lab_pin.sym} 5080 1400 0 0 {name=l258 lab=hs}
C {lab_pin.sym} 5120 1430 0 1 {name=l259 lab=hr}
C {lab_pin.sym} 5120 1400 0 1 {name=l260 lab=VDDD}
T {0.5u/0.3u: squares up hs} 5160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1800 0 0 {name=MHRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1770 0 1 {name=l261 lab=hr}
C {lab_pin.sym} 5080 1800 0 0 {name=l262 lab=hs}
C {lab_pin.sym} 5120 1830 0 1 {name=l263 lab=VSSD}
C {lab_pin.sym} 5120 1800 0 1 {name=l264 lab=VSSD}
T {matches HRP} 5160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1400 0 0 {name=MHOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1370 0 1 {name=l265 lab=VDDD}
C {lab_pin.sym} 5580 1400 0 0 {name=l266 lab=hr}
C {lab_pin.sym} 5620 1430 0 1 {name=l267 lab=hold}
C {lab_pin.sym} 5620 1400 0 1 {name=l268 lab=VDDD}
T {1u/0.5u: drives the two DONE gates} 5660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1800 0 0 {name=MHON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1770 0 1 {name=l269 lab=hold}
C {lab_pin.sym} 5580 1800 0 0 {name=l270 lab=hr}
C {lab_pin.sym} 5620 1830 0 1 {name=l271 lab=VSSD}
C {lab_pin.sym} 5620 1800 0 1 {name=l272 lab=VSSD}
T {matches HOP} 5660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 1400 0 0 {name=MDOP2 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 1370 0 1 {name=l273 lab=VDDD}
C {lab_pin.sym} 6080 1400 0 0 {name=l274 lab=hold}
C {lab_pin.sym} 6120 1430 0 1 {name=l275 lab=do_p}
C {lab_pin.sym} 6120 1400 0 1 {name=l276 lab=VDDD}
T {24u: in series with DOP0, keeps the DONE edge} 6160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 600 0 0 {name=MDON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 570 0 1 {name=l277 lab=DONE}
C {lab_pin.sym} 6580 600 0 0 {name=l278 lab=hold}
C {lab_pin.sym} 6620 630 0 1 {name=l279 lab=do_s}
C {lab_pin.sym} 6620 600 0 1 {name=l280 lab=VSSD}
T {1u: holds DONE low beside DON0, light load on DONE} 6660 660 0 0 0.2 0.2 {}
T {Estimated wire loads} 10160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 10200 -200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 10200 -230 0 1 {name=l241 lab=DONE}
C {lab_pin.sym} 10200 -170 0 1 {name=l242 lab=VSSD}
T {DONE 10 fF, PRESET 10 fF, COARSE and FINE 3 fF} 10260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 10200 200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 10200 170 0 1 {name=l243 lab=PRESET}
C {lab_pin.sym} 10200 230 0 1 {name=l244 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 10200 600 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 10200 570 0 1 {name=l245 lab=COARSE}
C {lab_pin.sym} 10200 630 0 1 {name=l246 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 10200 1000 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 10200 970 0 1 {name=l247 lab=FINE}
C {lab_pin.sym} 10200 1030 0 1 {name=l248 lab=VSSD}
