v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -780 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=VINJREF}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=INJ0}
C {ipin.sym} -600 -720 0 0 {name=p4 lab=INJ1}
C {ipin.sym} -600 -700 0 0 {name=p5 lab=INJ2}
C {ipin.sym} -600 -680 0 0 {name=p6 lab=INJ3}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=INJ4}
C {ipin.sym} -600 -640 0 0 {name=p8 lab=INJ5}
C {ipin.sym} -600 -620 0 0 {name=p9 lab=INJ6}
C {ipin.sym} -600 -600 0 0 {name=p10 lab=INJ7}
C {ipin.sym} -600 -580 0 0 {name=p11 lab=STROBE}
C {ipin.sym} -600 -560 0 0 {name=p12 lab=TEST_EN}
C {ipin.sym} -600 -540 0 0 {name=p13 lab=IBINJ}
C {iopin.sym} -600 -520 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -600 -500 0 0 {name=p15 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBINJ}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBINJ}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {IBINJ diode, 2 uA} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=NEN}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBINJ}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
T {copy of IBINJ for the PMOS side} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=PBIAS}
C {lab_pin.sym} 420 -170 0 1 {name=l10 lab=NEN}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=TEST_EN}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSSA}
T {opens the bias branch when idle} 490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 820 -230 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l15 lab=PBIAS}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=VDDA}
T {PMOS bias diode} 890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=TEST_EN}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDDA}
T {parks PBIAS at VDDA when idle} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MT l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 20 -630 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} -20 -600 0 0 {name=l23 lab=PBIAS}
C {lab_pin.sym} 20 -600 0 1 {name=l24 lab=VDDA}
T {tail, 8 uA, wakes the gate line within 1 us} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l25 lab=D1}
C {lab_pin.sym} 20 -430 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l27 lab=VINJREF}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=TAIL}
T {input pair, 4 uA each in weak inversion. The well is tied to TAIL to keep headroom at a 0.2 V input.} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 420 -430 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 380 -400 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=TAIL}
T {sense of R1, matched to M1} 490 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 20 -170 0 1 {name=l34 lab=VSSA}
C {lab_pin.sym} -20 -200 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=VSSA}
T {load diode} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M4 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 420 -570 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 380 -600 0 0 {name=l39 lab=D2}
C {lab_pin.sym} 420 -600 0 1 {name=l40 lab=VSSA}
T {load diode} 490 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M5 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=P7}
C {lab_pin.sym} 1220 -170 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 lab=D1}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=VSSA}
T {1:1 from M3} 1290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M6 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=GATE}
C {lab_pin.sym} 1620 -170 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 1580 -200 0 0 {name=l47 lab=D2}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=VSSA}
T {1:1 from M4, output sink} 1690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M7 l=8u w=14u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l49 lab=P7}
C {lab_pin.sym} 1220 -630 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1180 -600 0 0 {name=l51 lab=P7}
C {lab_pin.sym} 1220 -600 0 1 {name=l52 lab=VDDA}
T {DAC unit density, holds P7 near GATE to cancel the mirror offset} 1290 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M8 l=8u w=14u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l53 lab=GATE}
C {lab_pin.sym} 1620 -630 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1580 -600 0 0 {name=l55 lab=P7}
C {lab_pin.sym} 1620 -600 0 1 {name=l56 lab=VDDA}
T {output source, matched to M7} 1690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -970 0 1 {name=l57 lab=GATE}
C {lab_pin.sym} 1620 -1030 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1580 -1000 0 0 {name=l59 lab=TEST_EN}
C {lab_pin.sym} 1620 -1000 0 1 {name=l60 lab=VDDA}
T {turns the reference and the DAC off when idle} 1690 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MREF l=16u w=64u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l61 lab=REFX}
C {lab_pin.sym} 2220 -630 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 2180 -600 0 0 {name=l63 lab=GATE}
C {lab_pin.sym} 2220 -600 0 1 {name=l64 lab=VDDA}
T {reference, 128 DAC units at VINJREF/R1} 2290 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MREFC l=0.13u w=64u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l65 lab=REF}
C {lab_pin.sym} 2220 -330 0 1 {name=l66 lab=REFX}
C {lab_pin.sym} 2180 -300 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 2220 -300 0 1 {name=l68 lab=VDDA}
T {on-switch replica, matches the DAC drain voltage} 2290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2200 0 0 0 {name=R1A w=0.5e-6 l=75e-6 model=rsil body=VSSA spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l69 lab=REF}
C {lab_pin.sym} 2200 30 0 0 {name=l70 lab=RMID}
T {R1, two segments equal to R2} 2240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2200 200 0 0 {name=R1B w=0.5e-6 l=75e-6 model=rsil body=VSSA spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l71 lab=RMID}
C {lab_pin.sym} 2200 230 0 0 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MD0 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -570 0 1 {name=l73 lab=DAC0}
C {lab_pin.sym} 2820 -630 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 2780 -600 0 0 {name=l75 lab=GATE}
C {lab_pin.sym} 2820 -600 0 1 {name=l76 lab=VDDA}
T {bit 0, one unit, 0.5/16 um for a step within 0.05 fC under mismatch} 2890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l77 lab=N}
C {lab_pin.sym} 2820 -330 0 1 {name=l78 lab=DAC0}
C {lab_pin.sym} 2780 -300 0 0 {name=l79 lab=INJB0}
C {lab_pin.sym} 2820 -300 0 1 {name=l80 lab=VDDA}
T {to R2, cascodes the unit} 2890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MK0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l81 lab=VSSA}
C {lab_pin.sym} 3020 -330 0 1 {name=l82 lab=DAC0}
C {lab_pin.sym} 2980 -300 0 0 {name=l83 lab=INJ0}
C {lab_pin.sym} 3020 -300 0 1 {name=l84 lab=VDDA}
T {dump, keeps the gate line steady} 3090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l85 lab=INJB0}
C {lab_pin.sym} 2820 230 0 1 {name=l86 lab=VSSA}
C {lab_pin.sym} 2780 200 0 0 {name=l87 lab=INJ0}
C {lab_pin.sym} 2820 200 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l89 lab=INJB0}
C {lab_pin.sym} 2820 370 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 2780 400 0 0 {name=l91 lab=INJ0}
C {lab_pin.sym} 2820 400 0 1 {name=l92 lab=VDDA}
T {code inverter} 2890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l93 lab=INJB0}
C {lab_pin.sym} 3000 230 0 0 {name=l94 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MD1 l=16u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -570 0 1 {name=l95 lab=DAC1}
C {lab_pin.sym} 3320 -630 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 3280 -600 0 0 {name=l97 lab=GATE}
C {lab_pin.sym} 3320 -600 0 1 {name=l98 lab=VDDA}
T {bit 1, 2 units} 3390 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MS1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -270 0 1 {name=l99 lab=N}
C {lab_pin.sym} 3320 -330 0 1 {name=l100 lab=DAC1}
C {lab_pin.sym} 3280 -300 0 0 {name=l101 lab=INJB1}
C {lab_pin.sym} 3320 -300 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MK1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 3520 -330 0 1 {name=l104 lab=DAC1}
C {lab_pin.sym} 3480 -300 0 0 {name=l105 lab=INJ1}
C {lab_pin.sym} 3520 -300 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l107 lab=INJB1}
C {lab_pin.sym} 3320 230 0 1 {name=l108 lab=VSSA}
C {lab_pin.sym} 3280 200 0 0 {name=l109 lab=INJ1}
C {lab_pin.sym} 3320 200 0 1 {name=l110 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 430 0 1 {name=l111 lab=INJB1}
C {lab_pin.sym} 3320 370 0 1 {name=l112 lab=VDDA}
C {lab_pin.sym} 3280 400 0 0 {name=l113 lab=INJ1}
C {lab_pin.sym} 3320 400 0 1 {name=l114 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 3500 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=l115 lab=INJB1}
C {lab_pin.sym} 3500 230 0 0 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=MD2 l=16u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -570 0 1 {name=l117 lab=DAC2}
C {lab_pin.sym} 3820 -630 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 3780 -600 0 0 {name=l119 lab=GATE}
C {lab_pin.sym} 3820 -600 0 1 {name=l120 lab=VDDA}
T {bit 2, 4 units} 3890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MS2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -270 0 1 {name=l121 lab=N}
C {lab_pin.sym} 3820 -330 0 1 {name=l122 lab=DAC2}
C {lab_pin.sym} 3780 -300 0 0 {name=l123 lab=INJB2}
C {lab_pin.sym} 3820 -300 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MK2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 4020 -330 0 1 {name=l126 lab=DAC2}
C {lab_pin.sym} 3980 -300 0 0 {name=l127 lab=INJ2}
C {lab_pin.sym} 4020 -300 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l129 lab=INJB2}
C {lab_pin.sym} 3820 230 0 1 {name=l130 lab=VSSA}
C {lab_pin.sym} 3780 200 0 0 {name=l131 lab=INJ2}
C {lab_pin.sym} 3820 200 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 430 0 1 {name=l133 lab=INJB2}
C {lab_pin.sym} 3820 370 0 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 3780 400 0 0 {name=l135 lab=INJ2}
C {lab_pin.sym} 3820 400 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 4000 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 170 0 0 {name=l137 lab=INJB2}
C {lab_pin.sym} 4000 230 0 0 {name=l138 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -600 0 0 {name=MD3 l=16u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -570 0 1 {name=l139 lab=DAC3}
C {lab_pin.sym} 4320 -630 0 1 {name=l140 lab=VDDA}
C {lab_pin.sym} 4280 -600 0 0 {name=l141 lab=GATE}
C {lab_pin.sym} 4320 -600 0 1 {name=l142 lab=VDDA}
T {bit 3, 8 units} 4390 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -300 0 0 {name=MS3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -270 0 1 {name=l143 lab=N}
C {lab_pin.sym} 4320 -330 0 1 {name=l144 lab=DAC3}
C {lab_pin.sym} 4280 -300 0 0 {name=l145 lab=INJB3}
C {lab_pin.sym} 4320 -300 0 1 {name=l146 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MK3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 4520 -330 0 1 {name=l148 lab=DAC3}
C {lab_pin.sym} 4480 -300 0 0 {name=l149 lab=INJ3}
C {lab_pin.sym} 4520 -300 0 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 200 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 170 0 1 {name=l151 lab=INJB3}
C {lab_pin.sym} 4320 230 0 1 {name=l152 lab=VSSA}
C {lab_pin.sym} 4280 200 0 0 {name=l153 lab=INJ3}
C {lab_pin.sym} 4320 200 0 1 {name=l154 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 430 0 1 {name=l155 lab=INJB3}
C {lab_pin.sym} 4320 370 0 1 {name=l156 lab=VDDA}
C {lab_pin.sym} 4280 400 0 0 {name=l157 lab=INJ3}
C {lab_pin.sym} 4320 400 0 1 {name=l158 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 4500 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 170 0 0 {name=l159 lab=INJB3}
C {lab_pin.sym} 4500 230 0 0 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MD4 l=16u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -570 0 1 {name=l161 lab=DAC4}
C {lab_pin.sym} 4820 -630 0 1 {name=l162 lab=VDDA}
C {lab_pin.sym} 4780 -600 0 0 {name=l163 lab=GATE}
C {lab_pin.sym} 4820 -600 0 1 {name=l164 lab=VDDA}
T {bit 4, 16 units} 4890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=MS4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 1 {name=l165 lab=N}
C {lab_pin.sym} 4820 -330 0 1 {name=l166 lab=DAC4}
C {lab_pin.sym} 4780 -300 0 0 {name=l167 lab=INJB4}
C {lab_pin.sym} 4820 -300 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -300 0 0 {name=MK4 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -270 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 5020 -330 0 1 {name=l170 lab=DAC4}
C {lab_pin.sym} 4980 -300 0 0 {name=l171 lab=INJ4}
C {lab_pin.sym} 5020 -300 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l173 lab=INJB4}
C {lab_pin.sym} 4820 230 0 1 {name=l174 lab=VSSA}
C {lab_pin.sym} 4780 200 0 0 {name=l175 lab=INJ4}
C {lab_pin.sym} 4820 200 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 400 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 430 0 1 {name=l177 lab=INJB4}
C {lab_pin.sym} 4820 370 0 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 4780 400 0 0 {name=l179 lab=INJ4}
C {lab_pin.sym} 4820 400 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 5000 200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 170 0 0 {name=l181 lab=INJB4}
C {lab_pin.sym} 5000 230 0 0 {name=l182 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -600 0 0 {name=MD5 l=16u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -570 0 1 {name=l183 lab=DAC5}
C {lab_pin.sym} 5320 -630 0 1 {name=l184 lab=VDDA}
C {lab_pin.sym} 5280 -600 0 0 {name=l185 lab=GATE}
C {lab_pin.sym} 5320 -600 0 1 {name=l186 lab=VDDA}
T {bit 5, 32 units} 5390 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -300 0 0 {name=MS5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -270 0 1 {name=l187 lab=N}
C {lab_pin.sym} 5320 -330 0 1 {name=l188 lab=DAC5}
C {lab_pin.sym} 5280 -300 0 0 {name=l189 lab=INJB5}
C {lab_pin.sym} 5320 -300 0 1 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -300 0 0 {name=MK5 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -270 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 5520 -330 0 1 {name=l192 lab=DAC5}
C {lab_pin.sym} 5480 -300 0 0 {name=l193 lab=INJ5}
C {lab_pin.sym} 5520 -300 0 1 {name=l194 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 200 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 1 {name=l195 lab=INJB5}
C {lab_pin.sym} 5320 230 0 1 {name=l196 lab=VSSA}
C {lab_pin.sym} 5280 200 0 0 {name=l197 lab=INJ5}
C {lab_pin.sym} 5320 200 0 1 {name=l198 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 400 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 430 0 1 {name=l199 lab=INJB5}
C {lab_pin.sym} 5320 370 0 1 {name=l200 lab=VDDA}
C {lab_pin.sym} 5280 400 0 0 {name=l201 lab=INJ5}
C {lab_pin.sym} 5320 400 0 1 {name=l202 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 5500 200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5500 170 0 0 {name=l203 lab=INJB5}
C {lab_pin.sym} 5500 230 0 0 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -600 0 0 {name=MD6 l=16u w=32u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -570 0 1 {name=l205 lab=DAC6}
C {lab_pin.sym} 5820 -630 0 1 {name=l206 lab=VDDA}
C {lab_pin.sym} 5780 -600 0 0 {name=l207 lab=GATE}
C {lab_pin.sym} 5820 -600 0 1 {name=l208 lab=VDDA}
T {bit 6, 64 units} 5890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -300 0 0 {name=MS6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -270 0 1 {name=l209 lab=N}
C {lab_pin.sym} 5820 -330 0 1 {name=l210 lab=DAC6}
C {lab_pin.sym} 5780 -300 0 0 {name=l211 lab=INJB6}
C {lab_pin.sym} 5820 -300 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -300 0 0 {name=MK6 l=0.13u w=32u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -270 0 1 {name=l213 lab=VSSA}
C {lab_pin.sym} 6020 -330 0 1 {name=l214 lab=DAC6}
C {lab_pin.sym} 5980 -300 0 0 {name=l215 lab=INJ6}
C {lab_pin.sym} 6020 -300 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l217 lab=INJB6}
C {lab_pin.sym} 5820 230 0 1 {name=l218 lab=VSSA}
C {lab_pin.sym} 5780 200 0 0 {name=l219 lab=INJ6}
C {lab_pin.sym} 5820 200 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 400 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 430 0 1 {name=l221 lab=INJB6}
C {lab_pin.sym} 5820 370 0 1 {name=l222 lab=VDDA}
C {lab_pin.sym} 5780 400 0 0 {name=l223 lab=INJ6}
C {lab_pin.sym} 5820 400 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 6000 200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6000 170 0 0 {name=l225 lab=INJB6}
C {lab_pin.sym} 6000 230 0 0 {name=l226 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -600 0 0 {name=MD7 l=16u w=64u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -570 0 1 {name=l227 lab=DAC7}
C {lab_pin.sym} 6320 -630 0 1 {name=l228 lab=VDDA}
C {lab_pin.sym} 6280 -600 0 0 {name=l229 lab=GATE}
C {lab_pin.sym} 6320 -600 0 1 {name=l230 lab=VDDA}
T {bit 7, 128 units} 6390 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -300 0 0 {name=MS7 l=0.13u w=64u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -270 0 1 {name=l231 lab=N}
C {lab_pin.sym} 6320 -330 0 1 {name=l232 lab=DAC7}
C {lab_pin.sym} 6280 -300 0 0 {name=l233 lab=INJB7}
C {lab_pin.sym} 6320 -300 0 1 {name=l234 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -300 0 0 {name=MK7 l=0.13u w=64u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 -270 0 1 {name=l235 lab=VSSA}
C {lab_pin.sym} 6520 -330 0 1 {name=l236 lab=DAC7}
C {lab_pin.sym} 6480 -300 0 0 {name=l237 lab=INJ7}
C {lab_pin.sym} 6520 -300 0 1 {name=l238 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 200 0 0 {name=MIN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 170 0 1 {name=l239 lab=INJB7}
C {lab_pin.sym} 6320 230 0 1 {name=l240 lab=VSSA}
C {lab_pin.sym} 6280 200 0 0 {name=l241 lab=INJ7}
C {lab_pin.sym} 6320 200 0 1 {name=l242 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 400 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 430 0 1 {name=l243 lab=INJB7}
C {lab_pin.sym} 6320 370 0 1 {name=l244 lab=VDDA}
C {lab_pin.sym} 6280 400 0 0 {name=l245 lab=INJ7}
C {lab_pin.sym} 6320 400 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 6500 200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6500 170 0 0 {name=l247 lab=INJB7}
C {lab_pin.sym} 6500 230 0 0 {name=l248 lab=VSSA}
C {sg13g2_pr/rsil.sym} 7200 0 0 0 {name=R2 w=0.5e-6 l=75e-6 model=rsil body=VSSA spiceprefix=X b=9 m=1}
C {lab_pin.sym} 7200 -30 0 0 {name=l249 lab=N}
C {lab_pin.sym} 7200 30 0 0 {name=l250 lab=VSSA}
T {R2, 10.2 kOhm, full scale 0.2 V} 7240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MSW l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 -30 0 1 {name=l251 lab=N}
C {lab_pin.sym} 7620 30 0 1 {name=l252 lab=VSSA}
C {lab_pin.sym} 7580 0 0 0 {name=l253 lab=SW}
C {lab_pin.sym} 7620 0 0 1 {name=l254 lab=VSSA}
T {shorts R2 while STROBE is high, about 1% of R2} 7690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8000 0 0 0 {name=CINJ model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 0 {name=l255 lab=OUT}
C {lab_pin.sym} 8000 30 0 0 {name=l256 lab=N}
T {Cinj 50 fF, top plate on the channel input} 8040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 400 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 370 0 1 {name=l257 lab=STRB}
C {lab_pin.sym} 7220 430 0 1 {name=l258 lab=VSSA}
C {lab_pin.sym} 7180 400 0 0 {name=l259 lab=STROBE}
C {lab_pin.sym} 7220 400 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 600 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 630 0 1 {name=l261 lab=STRB}
C {lab_pin.sym} 7220 570 0 1 {name=l262 lab=VDDA}
C {lab_pin.sym} 7180 600 0 0 {name=l263 lab=STROBE}
C {lab_pin.sym} 7220 600 0 1 {name=l264 lab=VDDA}
T {STROBE inverter} 7290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 400 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l265 lab=SW}
C {lab_pin.sym} 7620 430 0 1 {name=l266 lab=NX}
C {lab_pin.sym} 7580 400 0 0 {name=l267 lab=STRB}
C {lab_pin.sym} 7620 400 0 1 {name=l268 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 600 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 570 0 1 {name=l269 lab=NX}
C {lab_pin.sym} 7620 630 0 1 {name=l270 lab=VSSA}
C {lab_pin.sym} 7580 600 0 0 {name=l271 lab=TEST_EN}
C {lab_pin.sym} 7620 600 0 1 {name=l272 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 400 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 430 0 1 {name=l273 lab=SW}
C {lab_pin.sym} 8020 370 0 1 {name=l274 lab=VDDA}
C {lab_pin.sym} 7980 400 0 0 {name=l275 lab=STRB}
C {lab_pin.sym} 8020 400 0 1 {name=l276 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 600 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 630 0 1 {name=l277 lab=SW}
C {lab_pin.sym} 8020 570 0 1 {name=l278 lab=VDDA}
C {lab_pin.sym} 7980 600 0 0 {name=l279 lab=TEST_EN}
C {lab_pin.sym} 8020 600 0 1 {name=l280 lab=VDDA}
T {switch on with STROBE high or TEST_EN low} 8090 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l281 lab=GATE}
C {lab_pin.sym} 1800 230 0 0 {name=l282 lab=VSSA}
T {gate line across the DAC} 1840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l283 lab=REF}
C {lab_pin.sym} 2000 230 0 0 {name=l284 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 8400 0 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 8400 -30 0 0 {name=l285 lab=N}
C {lab_pin.sym} 8400 30 0 0 {name=l286 lab=VSSA}
T {wire} 8440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8600 0 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 8600 -30 0 0 {name=l287 lab=OUT}
C {lab_pin.sym} 8600 30 0 0 {name=l288 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l289 lab=TAIL}
C {lab_pin.sym} 800 -370 0 0 {name=l290 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l291 lab=D1}
C {lab_pin.sym} 1000 -370 0 0 {name=l292 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 -800 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 0 {name=l293 lab=D2}
C {lab_pin.sym} 1000 -770 0 0 {name=l294 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1400 -800 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l295 lab=P7}
C {lab_pin.sym} 1400 -770 0 0 {name=l296 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l297 lab=PBIAS}
C {lab_pin.sym} 1000 230 0 0 {name=l298 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7400 800 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 7400 770 0 0 {name=l299 lab=SW}
C {lab_pin.sym} 7400 830 0 0 {name=l300 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 7000 800 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7000 770 0 0 {name=l301 lab=STRB}
C {lab_pin.sym} 7000 830 0 0 {name=l302 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 170 0 0 {name=l303 lab=REFX}
C {lab_pin.sym} 2600 230 0 0 {name=l304 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3000 -800 0 0 {name=CW30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 -830 0 0 {name=l305 lab=DAC0}
C {lab_pin.sym} 3000 -770 0 0 {name=l306 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 3500 -800 0 0 {name=CW31 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 -830 0 0 {name=l307 lab=DAC1}
C {lab_pin.sym} 3500 -770 0 0 {name=l308 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4000 -800 0 0 {name=CW32 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 -830 0 0 {name=l309 lab=DAC2}
C {lab_pin.sym} 4000 -770 0 0 {name=l310 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 4500 -800 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 -830 0 0 {name=l311 lab=DAC3}
C {lab_pin.sym} 4500 -770 0 0 {name=l312 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 5000 -800 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -830 0 0 {name=l313 lab=DAC4}
C {lab_pin.sym} 5000 -770 0 0 {name=l314 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 5500 -800 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5500 -830 0 0 {name=l315 lab=DAC5}
C {lab_pin.sym} 5500 -770 0 0 {name=l316 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6000 -800 0 0 {name=CW36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6000 -830 0 0 {name=l317 lab=DAC6}
C {lab_pin.sym} 6000 -770 0 0 {name=l318 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 6500 -800 0 0 {name=CW37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6500 -830 0 0 {name=l319 lab=DAC7}
C {lab_pin.sym} 6500 -770 0 0 {name=l320 lab=VSSA}
