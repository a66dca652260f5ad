v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=OUTP}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=NB}
C {opin.sym} -400 -140 0 0 {name=p4 lab=HIT}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSSA}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VSSD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=18.5e-6 model=rppd body=VSSA spiceprefix=X b=3 m=1}
T {39 kOhm, 0.3 V drop, gain near 4.5} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2 w=0.5e-6 l=18.5e-6 model=rppd body=VSSA spiceprefix=X b=3 m=1}
T {matched to R1} 460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {limiter, off at the 0.3 V idle drop} 880 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {limiter} 1300 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, shifts down 0.35 V} 40 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=FN}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower} 460 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 400 220 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 440 250 0 1 {name=l19 lab=FP}
C {lab_pin.sym} 440 220 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA, one diode finger} 880 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 190 0 1 {name=l21 lab=FN}
C {lab_pin.sym} 820 220 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 860 250 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 860 220 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA} 1300 145 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 190 0 1 {name=l25 lab=FP}
C {lab_pin.sym} 1240 220 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1280 250 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1280 220 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA into the VDDD bias diode} 40 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=PB}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=M8 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {VDDD bias diode, 1 uA per finger} 460 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 470 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 400 440 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 440 410 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 440 440 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=M9 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decision tail 4 uA} 880 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 470 0 1 {name=l37 lab=T2}
C {lab_pin.sym} 820 440 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 860 410 0 1 {name=l39 lab=VDDD}
C {lab_pin.sym} 860 440 0 1 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=M10 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short L, little drain capacitance} 1300 365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 470 0 1 {name=l41 lab=A}
C {lab_pin.sym} 1240 440 0 0 {name=l42 lab=FN}
C {lab_pin.sym} 1280 410 0 1 {name=l43 lab=T2}
C {lab_pin.sym} 1280 440 0 1 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M11 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M10} 40 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l45 lab=B}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=FP}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=T2}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=M12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load} 460 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 630 0 1 {name=l49 lab=A}
C {lab_pin.sym} 400 660 0 0 {name=l50 lab=A}
C {lab_pin.sym} 440 690 0 1 {name=l51 lab=VSSD}
C {lab_pin.sym} 440 660 0 1 {name=l52 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load} 880 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 630 0 1 {name=l53 lab=B}
C {lab_pin.sym} 820 660 0 0 {name=l54 lab=B}
C {lab_pin.sym} 860 690 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 860 660 0 1 {name=l56 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6 of the diode, gain without latching} 1300 585 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 630 0 1 {name=l57 lab=A}
C {lab_pin.sym} 1240 660 0 0 {name=l58 lab=B}
C {lab_pin.sym} 1280 690 0 1 {name=l59 lab=VSSD}
C {lab_pin.sym} 1280 660 0 1 {name=l60 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross-coupled, as M14} 40 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l61 lab=B}
C {lab_pin.sym} -20 880 0 0 {name=l62 lab=A}
C {lab_pin.sym} 20 910 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 20 880 0 1 {name=l64 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=M16 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6 uA keeps the idle side conducting} 460 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 910 0 1 {name=l65 lab=A}
C {lab_pin.sym} 400 880 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 440 850 0 1 {name=l67 lab=VDDD}
C {lab_pin.sym} 440 880 0 1 {name=l68 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=M17 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keep-alive, as M16} 880 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 910 0 1 {name=l69 lab=B}
C {lab_pin.sym} 820 880 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 860 850 0 1 {name=l71 lab=VDDD}
C {lab_pin.sym} 860 880 0 1 {name=l72 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=M18 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies the A current} 1300 805 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 850 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1240 880 0 0 {name=l74 lab=A}
C {lab_pin.sym} 1280 910 0 1 {name=l75 lab=VSSD}
C {lab_pin.sym} 1280 880 0 1 {name=l76 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M19 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies the B current} 40 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=Z}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=B}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=M20 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} 460 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1130 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 400 1100 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 440 1070 0 1 {name=l83 lab=VDDD}
C {lab_pin.sym} 440 1100 0 1 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=M21 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output, Z rises on a hit} 880 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1130 0 1 {name=l85 lab=Z}
C {lab_pin.sym} 820 1100 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 860 1070 0 1 {name=l87 lab=VDDD}
C {lab_pin.sym} 860 1100 0 1 {name=l88 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Schmitt pull-down, sets the firing trip} 1300 1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1070 0 1 {name=l89 lab=Y}
C {lab_pin.sym} 1240 1100 0 0 {name=l90 lab=Z}
C {lab_pin.sym} 1280 1130 0 1 {name=l91 lab=VSSD}
C {lab_pin.sym} 1280 1100 0 1 {name=l92 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Schmitt pull-up} 40 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 0 1 {name=l93 lab=Y}
C {lab_pin.sym} -20 1320 0 0 {name=l94 lab=Z}
C {lab_pin.sym} 20 1290 0 1 {name=l95 lab=S1P}
C {lab_pin.sym} 20 1320 0 1 {name=l96 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Schmitt pull-up} 460 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1350 0 1 {name=l97 lab=S1P}
C {lab_pin.sym} 400 1320 0 0 {name=l98 lab=Z}
C {lab_pin.sym} 440 1290 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 440 1320 0 1 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback lowers the release trip only} 880 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1350 0 1 {name=l101 lab=VSSD}
C {lab_pin.sym} 820 1320 0 0 {name=l102 lab=Y}
C {lab_pin.sym} 860 1290 0 1 {name=l103 lab=S1P}
C {lab_pin.sym} 860 1320 0 1 {name=l104 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver} 1300 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1290 0 1 {name=l105 lab=HIT}
C {lab_pin.sym} 1240 1320 0 0 {name=l106 lab=Y}
C {lab_pin.sym} 1280 1350 0 1 {name=l107 lab=VSSD}
C {lab_pin.sym} 1280 1320 0 1 {name=l108 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output driver} 40 1465 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=HIT}
C {lab_pin.sym} -20 1540 0 0 {name=l110 lab=Y}
C {lab_pin.sym} 20 1510 0 1 {name=l111 lab=VDDD}
C {lab_pin.sym} 20 1540 0 1 {name=l112 lab=VDDD}
C {sg13g2_pr/cap_cpara.sym} 420 1540 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {wire to pair and trimdac} 460 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1510 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 420 1570 0 0 {name=l114 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 1540 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {wire to pair and trimdac} 880 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1510 0 0 {name=l115 lab=OUTP}
C {lab_pin.sym} 840 1570 0 0 {name=l116 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 1540 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1300 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1510 0 0 {name=l117 lab=FN}
C {lab_pin.sym} 1260 1570 0 0 {name=l118 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1730 0 0 {name=l119 lab=FP}
C {lab_pin.sym} 0 1790 0 0 {name=l120 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 420 1760 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 460 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1730 0 0 {name=l121 lab=PB}
C {lab_pin.sym} 420 1790 0 0 {name=l122 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 840 1760 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 880 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1730 0 0 {name=l123 lab=A}
C {lab_pin.sym} 840 1790 0 0 {name=l124 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 1260 1760 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 1300 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 1730 0 0 {name=l125 lab=B}
C {lab_pin.sym} 1260 1790 0 0 {name=l126 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
T {wire estimate} 40 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1950 0 0 {name=l127 lab=Z}
C {lab_pin.sym} 0 2010 0 0 {name=l128 lab=VSSD}
C {sg13g2_pr/cap_cpara.sym} 420 1980 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
T {wire estimate, also keeps the Schmitt edge within the solver's reach} 460 1960 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1950 0 0 {name=l129 lab=Y}
C {lab_pin.sym} 420 2010 0 0 {name=l130 lab=VSSD}
