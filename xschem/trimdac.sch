v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=TRIM4}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=IBTRIM}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VSSA}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=VDDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBTRIM diode, 16 unit fingers} 40 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBTRIM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBTRIM}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MU0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit, 4 um2 for 4 percent matching} 460 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=S0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IBTRIM}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MU1 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 units} 880 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IBTRIM}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MU2 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 units} 1300 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=IBTRIM}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MU3 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 units} 1720 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=S3}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=IBTRIM}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MU4 l=4u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 units} 2140 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=S4}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=IBTRIM}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MU5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixed unit, so code 16 gives no offset} 40 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=IBTRIM}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTP} 460 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=TRIM0}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=S0}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTN} 880 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 190 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=TB0}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=S0}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTP} 1300 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=TRIM1}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=S1}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTN} 1720 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=TB1}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=S1}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTP} 2140 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=TRIM2}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=S2}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTN} 40 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=TB2}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTP} 460 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=TRIM3}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=S3}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTN} 880 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=TB3}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=S3}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTP} 1300 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=TRIM4}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=S4}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, small drain on OUTN} 1720 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=TB4}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=S4}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static inverter, minimum} 2140 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=TB0}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=TRIM0}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=VSSD}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inverter, minimum} 40 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=TB0}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=TRIM0}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VDDD}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static inverter, minimum} 460 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=TB1}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=TRIM1}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inverter, minimum} 880 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 690 0 1 {name=l81 lab=TB1}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=TRIM1}
C {lab_pin.sym} 860 630 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static inverter, minimum} 1300 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=TB2}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=TRIM2}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=VSSD}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inverter, minimum} 1720 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 690 0 1 {name=l89 lab=TB2}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=TRIM2}
C {lab_pin.sym} 1700 630 0 1 {name=l91 lab=VDDD}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static inverter, minimum} 2140 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=TB3}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=TRIM3}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=VSSD}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inverter, minimum} 40 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 910 0 1 {name=l97 lab=TB3}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=TRIM3}
C {lab_pin.sym} 20 850 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static inverter, minimum} 460 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=TB4}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=TRIM4}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static inverter, minimum} 880 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 910 0 1 {name=l105 lab=TB4}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=TRIM4}
C {lab_pin.sym} 860 850 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=VDDD}
C {sg13g2_pr/cap_cpara.sym} 1260 880 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {gate line of the units} 1300 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 850 0 0 {name=l109 lab=IBTRIM}
C {lab_pin.sym} 1260 910 0 0 {name=l110 lab=VSSA}
