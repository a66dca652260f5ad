v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RV1 w=0.5u l=101u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VBL}
T {baseline divider} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RV2 w=0.5u l=101u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=VBL}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=VSSA}
T {baseline divider} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CV model=cap_cmim w=18u l=18u spiceprefix=X m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=VBL}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=VSSA}
T {baseline decoupling} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CDC model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=IN}
T {DC block} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RB w=0.5u l=270u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=A}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=VBL}
T {DC block bias, above 0.5 us at bcs} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MA l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=L}
C {lab_pin.sym} 580 240 0 0 {name=l12 lab=A}
C {lab_pin.sym} 620 270 0 1 {name=l13 lab=S1A}
C {lab_pin.sym} 620 240 0 1 {name=l14 lab=VSSA}
T {signal pair} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MR1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l15 lab=R}
C {lab_pin.sym} 1180 240 0 0 {name=l16 lab=VBL}
C {lab_pin.sym} 1220 270 0 1 {name=l17 lab=S1B}
C {lab_pin.sym} 1220 240 0 1 {name=l18 lab=VSSA}
T {signal pair reference side} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 240 0 0 {name=RS1 w=0.5u l=20.5u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l19 lab=S1A}
C {lab_pin.sym} 1800 270 0 0 {name=l20 lab=S1B}
T {signal pair degeneration, sets gain with RS2} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MT1A l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l21 lab=S1A}
C {lab_pin.sym} -20 480 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 20 510 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 20 480 0 1 {name=l24 lab=VSSA}
T {tail} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MT1B l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l25 lab=S1B}
C {lab_pin.sym} 580 480 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 620 510 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 620 480 0 1 {name=l28 lab=VSSA}
T {tail} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l29 lab=L}
C {lab_pin.sym} 1180 480 0 0 {name=l30 lab=OD}
C {lab_pin.sym} 1220 510 0 1 {name=l31 lab=S2A}
C {lab_pin.sym} 1220 480 0 1 {name=l32 lab=VSSA}
T {feedback pair} 1260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MR2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l33 lab=R}
C {lab_pin.sym} 1780 480 0 0 {name=l34 lab=VBL}
C {lab_pin.sym} 1820 510 0 1 {name=l35 lab=S2B}
C {lab_pin.sym} 1820 480 0 1 {name=l36 lab=VSSA}
T {feedback pair reference side} 1860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=RS2 w=0.5u l=74u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l37 lab=S2A}
C {lab_pin.sym} 0 750 0 0 {name=l38 lab=S2B}
T {feedback pair degeneration, RS2/RS1 about 3.6} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MT2A l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l39 lab=S2A}
C {lab_pin.sym} 580 720 0 0 {name=l40 lab=NBIAS}
C {lab_pin.sym} 620 750 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 620 720 0 1 {name=l42 lab=VSSA}
T {tail} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MT2B l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l43 lab=S2B}
C {lab_pin.sym} 1180 720 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 1220 750 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 1220 720 0 1 {name=l46 lab=VSSA}
T {tail} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MPL l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l47 lab=L}
C {lab_pin.sym} 1780 720 0 0 {name=l48 lab=L}
C {lab_pin.sym} 1820 690 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1820 720 0 1 {name=l50 lab=VDDA}
T {mirror diode} 1860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPR l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=R}
C {lab_pin.sym} -20 960 0 0 {name=l52 lab=L}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l54 lab=VDDA}
T {mirror output} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MO l=0.5u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l55 lab=OD}
C {lab_pin.sym} 580 960 0 0 {name=l56 lab=R}
C {lab_pin.sym} 620 930 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 620 960 0 1 {name=l58 lab=VDDA}
T {output stage} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MT3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l59 lab=OD}
C {lab_pin.sym} 1180 960 0 0 {name=l60 lab=NBIAS}
C {lab_pin.sym} 1220 990 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 1220 960 0 1 {name=l62 lab=VSSA}
T {output sink, 10 uA} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=CC model=cap_cmim w=1.5u l=1.5u spiceprefix=X m=1}
C {lab_pin.sym} 1800 930 0 0 {name=l63 lab=R}
C {lab_pin.sym} 1800 990 0 0 {name=l64 lab=OD}
T {Miller compensation} 1860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RI w=0.5u l=47u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l65 lab=OD}
C {lab_pin.sym} 0 1230 0 0 {name=l66 lab=OUT}
T {integration resistor} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CI model=cap_cmim w=13u l=13u spiceprefix=X m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 600 1230 0 0 {name=l68 lab=VSSA}
T {integration capacitor, 256 fF, peaking with booster C2} 660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l69 lab=A}
C {lab_pin.sym} 1200 1230 0 0 {name=l70 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l71 lab=L}
C {lab_pin.sym} 1800 1230 0 0 {name=l72 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l73 lab=R}
C {lab_pin.sym} 0 1470 0 0 {name=l74 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 1440 0 0 {name=COD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l75 lab=OD}
C {lab_pin.sym} 600 1470 0 0 {name=l76 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 1440 0 0 {name=COUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1200 1470 0 0 {name=l78 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 1440 0 0 {name=CS1A model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l79 lab=S1A}
C {lab_pin.sym} 1800 1470 0 0 {name=l80 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CS1B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l81 lab=S1B}
C {lab_pin.sym} 0 1710 0 0 {name=l82 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 1680 0 0 {name=CS2A model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1650 0 0 {name=l83 lab=S2A}
C {lab_pin.sym} 600 1710 0 0 {name=l84 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 1680 0 0 {name=CS2B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1650 0 0 {name=l85 lab=S2B}
C {lab_pin.sym} 1200 1710 0 0 {name=l86 lab=VSSA}
