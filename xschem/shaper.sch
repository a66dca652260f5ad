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
C {ipin.sym} -400 -100 0 0 {name=p6 lab=RANGE0}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=RANGE1}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VSSD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RV1 w=0.5u l=529u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VBL}
T {baseline divider, rppd for matching} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RV2 w=0.5u l=529u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=VBL}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=VSSA}
T {baseline divider, rppd for matching} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CV model=cap_cmim w=18u l=18u spiceprefix=X m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=VBL}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=VSSA}
T {baseline decoupling} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CDC model=cap_cmim w=30u l=30u spiceprefix=X m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=IN}
T {DC block, large against the MA gate load} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RB w=0.5u l=270u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l9 lab=A}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=VBL}
T {DC block bias, above 0.5 us at bcs} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MA l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l11 lab=L}
C {lab_pin.sym} 580 240 0 0 {name=l12 lab=A}
C {lab_pin.sym} 620 270 0 1 {name=l13 lab=S1A}
C {lab_pin.sym} 620 240 0 1 {name=l14 lab=VSSA}
T {signal pair, 30 um2 for offset, short and at 1.5 times the current so that 1/gm is a small share of the degeneration, which holds the gain at hot bcs} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MR1 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l15 lab=R}
C {lab_pin.sym} 1180 240 0 0 {name=l16 lab=VBL}
C {lab_pin.sym} 1220 270 0 1 {name=l17 lab=S1B}
C {lab_pin.sym} 1220 240 0 1 {name=l18 lab=VSSA}
T {signal pair reference side} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 240 0 0 {name=RS1 w=0.5u l=11.8u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l19 lab=S1A}
C {lab_pin.sym} 1800 270 0 0 {name=l20 lab=S1B}
T {signal pair degeneration, sets gain with RS2} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MT1A l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l21 lab=S1A}
C {lab_pin.sym} -20 480 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 20 510 0 1 {name=l23 lab=T1A1}
C {lab_pin.sym} 20 480 0 1 {name=l24 lab=VSSA}
T {tail, 4 x 24 diode fingers in series-parallel, diode current at 24x area} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MT1A2 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l25 lab=T1A1}
C {lab_pin.sym} 580 480 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 620 510 0 1 {name=l27 lab=T1A2}
C {lab_pin.sym} 620 480 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MT1A3 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l29 lab=T1A2}
C {lab_pin.sym} 1180 480 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1220 510 0 1 {name=l31 lab=T1A3}
C {lab_pin.sym} 1220 480 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MT1A4 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l33 lab=T1A3}
C {lab_pin.sym} 1780 480 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1820 510 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1820 480 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MT1B l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=S1B}
C {lab_pin.sym} -20 720 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=T1B1}
C {lab_pin.sym} 20 720 0 1 {name=l40 lab=VSSA}
T {tail, 4 x 24 diode fingers in series-parallel, diode current at 24x area} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MT1B2 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l41 lab=T1B1}
C {lab_pin.sym} 580 720 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 620 750 0 1 {name=l43 lab=T1B2}
C {lab_pin.sym} 620 720 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MT1B3 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l45 lab=T1B2}
C {lab_pin.sym} 1180 720 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 1220 750 0 1 {name=l47 lab=T1B3}
C {lab_pin.sym} 1220 720 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MT1B4 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l49 lab=T1B3}
C {lab_pin.sym} 1780 720 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 1820 750 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 1820 720 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=FL}
C {lab_pin.sym} -20 960 0 0 {name=l54 lab=OD}
C {lab_pin.sym} 20 990 0 1 {name=l55 lab=S2A}
C {lab_pin.sym} 20 960 0 1 {name=l56 lab=VSSA}
T {feedback pair, its 1/gm a larger share of RS2 so the gain rises where rhigh falls, 60 mV tail margin at ss_hot} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MR2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l57 lab=FR}
C {lab_pin.sym} 580 960 0 0 {name=l58 lab=VBL}
C {lab_pin.sym} 620 990 0 1 {name=l59 lab=S2B}
C {lab_pin.sym} 620 960 0 1 {name=l60 lab=VSSA}
T {feedback pair reference side} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 960 0 0 {name=RS2 w=0.5u l=37u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l61 lab=S2A}
C {lab_pin.sym} 1200 990 0 0 {name=l62 lab=S2B}
T {feedback pair degeneration, low so the mirror offset stays small} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MT2A l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l63 lab=S2A}
C {lab_pin.sym} 1780 960 0 0 {name=l64 lab=NBIAS}
C {lab_pin.sym} 1820 990 0 1 {name=l65 lab=T2A1}
C {lab_pin.sym} 1820 960 0 1 {name=l66 lab=VSSA}
T {tail, 4 x 12 diode fingers in series-parallel, 3.7 uA for the RS2 swing} 1860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MT2A2 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=T2A1}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=NBIAS}
C {lab_pin.sym} 20 1230 0 1 {name=l69 lab=T2A2}
C {lab_pin.sym} 20 1200 0 1 {name=l70 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MT2A3 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l71 lab=T2A2}
C {lab_pin.sym} 580 1200 0 0 {name=l72 lab=NBIAS}
C {lab_pin.sym} 620 1230 0 1 {name=l73 lab=T2A3}
C {lab_pin.sym} 620 1200 0 1 {name=l74 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MT2A4 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l75 lab=T2A3}
C {lab_pin.sym} 1180 1200 0 0 {name=l76 lab=NBIAS}
C {lab_pin.sym} 1220 1230 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 1220 1200 0 1 {name=l78 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MT2B l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l79 lab=S2B}
C {lab_pin.sym} 1780 1200 0 0 {name=l80 lab=NBIAS}
C {lab_pin.sym} 1820 1230 0 1 {name=l81 lab=T2B1}
C {lab_pin.sym} 1820 1200 0 1 {name=l82 lab=VSSA}
T {tail, 4 x 12 diode fingers in series-parallel, 3.7 uA for the RS2 swing} 1860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MT2B2 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l83 lab=T2B1}
C {lab_pin.sym} -20 1440 0 0 {name=l84 lab=NBIAS}
C {lab_pin.sym} 20 1470 0 1 {name=l85 lab=T2B2}
C {lab_pin.sym} 20 1440 0 1 {name=l86 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1440 0 0 {name=MT2B3 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l87 lab=T2B2}
C {lab_pin.sym} 580 1440 0 0 {name=l88 lab=NBIAS}
C {lab_pin.sym} 620 1470 0 1 {name=l89 lab=T2B3}
C {lab_pin.sym} 620 1440 0 1 {name=l90 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MT2B4 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l91 lab=T2B3}
C {lab_pin.sym} 1180 1440 0 0 {name=l92 lab=NBIAS}
C {lab_pin.sym} 1220 1470 0 1 {name=l93 lab=VSSA}
C {lab_pin.sym} 1220 1440 0 1 {name=l94 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=MPL l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l95 lab=FL}
C {lab_pin.sym} 1780 1440 0 0 {name=l96 lab=L}
C {lab_pin.sym} 1820 1410 0 1 {name=l97 lab=PL}
C {lab_pin.sym} 1820 1440 0 1 {name=l98 lab=VDDA}
T {mirror input, sensed at L through MCL} 1860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPR l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l99 lab=FR}
C {lab_pin.sym} -20 1680 0 0 {name=l100 lab=L}
C {lab_pin.sym} 20 1650 0 1 {name=l101 lab=PR}
C {lab_pin.sym} 20 1680 0 1 {name=l102 lab=VDDA}
T {mirror output, wide for the 10.6 uA of both pairs} 60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1680 0 0 {name=RPL w=1u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1650 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 600 1710 0 0 {name=l104 lab=PL}
T {mirror degeneration, 0.1 V, cuts the mirror offset by 2} 660 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1680 0 0 {name=RPR w=1u l=30u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 1200 1710 0 0 {name=l106 lab=PR}
T {mirror degeneration} 1260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=MO l=0.5u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l107 lab=OD}
C {lab_pin.sym} 1780 1680 0 0 {name=l108 lab=R}
C {lab_pin.sym} 1820 1650 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1820 1680 0 1 {name=l110 lab=VDDA}
T {output stage, R level matched to L} 1860 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MT3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l111 lab=OD}
C {lab_pin.sym} -20 1920 0 0 {name=l112 lab=NBIAS}
C {lab_pin.sym} 20 1950 0 1 {name=l113 lab=VSSA}
C {lab_pin.sym} 20 1920 0 1 {name=l114 lab=VSSA}
T {output sink, 10 uA} 60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1920 0 0 {name=CC model=cap_cmim w=5u l=5u spiceprefix=X m=1}
C {lab_pin.sym} 600 1890 0 0 {name=l115 lab=FR}
C {lab_pin.sym} 600 1950 0 0 {name=l116 lab=OD}
T {Miller compensation into the cascode source, 48 deg at ss and 85 C with bcs passives} 660 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1920 0 0 {name=RI w=0.5u l=42u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1890 0 0 {name=l117 lab=OD}
C {lab_pin.sym} 1200 1950 0 0 {name=l118 lab=OUT}
T {integration resistor} 1260 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=MCI l=4u w=1.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 1780 1920 0 0 {name=l120 lab=OUT}
C {lab_pin.sym} 1820 1950 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 1820 1920 0 1 {name=l168 lab=VSSA}
T {integration capacitor, fixed part. A MOS gate: thicker oxide at ss lowers it while RI rises, so peaking spreads less over the corners than with cap_cmim} 1860 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=CA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l121 lab=A}
C {lab_pin.sym} 0 2190 0 0 {name=l122 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 2160 0 0 {name=CL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2130 0 0 {name=l123 lab=L}
C {lab_pin.sym} 600 2190 0 0 {name=l124 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 2160 0 0 {name=CR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2130 0 0 {name=l125 lab=R}
C {lab_pin.sym} 1200 2190 0 0 {name=l126 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 2160 0 0 {name=COD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2130 0 0 {name=l127 lab=OD}
C {lab_pin.sym} 1800 2190 0 0 {name=l128 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=COUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l129 lab=OUT}
C {lab_pin.sym} 0 2430 0 0 {name=l130 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CS1A model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l131 lab=S1A}
C {lab_pin.sym} 600 2430 0 0 {name=l132 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CS1B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l133 lab=S1B}
C {lab_pin.sym} 1200 2430 0 0 {name=l134 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CS2A model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l135 lab=S2A}
C {lab_pin.sym} 1800 2430 0 0 {name=l136 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=CS2B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l137 lab=S2B}
C {lab_pin.sym} 0 2670 0 0 {name=l138 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 2640 0 0 {name=CPL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2610 0 0 {name=l139 lab=PL}
C {lab_pin.sym} 600 2670 0 0 {name=l140 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 2640 0 0 {name=CPR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2610 0 0 {name=l141 lab=PR}
C {lab_pin.sym} 1200 2670 0 0 {name=l142 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 2640 0 0 {name=CT1A1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 2610 0 0 {name=l143 lab=T1A1}
C {lab_pin.sym} 1800 2670 0 0 {name=l144 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=CT2A1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l145 lab=T2A1}
C {lab_pin.sym} 0 2910 0 0 {name=l146 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 2880 0 0 {name=CT1A2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2850 0 0 {name=l147 lab=T1A2}
C {lab_pin.sym} 600 2910 0 0 {name=l148 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 2880 0 0 {name=CT2A2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2850 0 0 {name=l149 lab=T2A2}
C {lab_pin.sym} 1200 2910 0 0 {name=l150 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 2880 0 0 {name=CT1A3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 2850 0 0 {name=l151 lab=T1A3}
C {lab_pin.sym} 1800 2910 0 0 {name=l152 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=CT2A3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l153 lab=T2A3}
C {lab_pin.sym} 0 3150 0 0 {name=l154 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 3120 0 0 {name=CT1B1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3090 0 0 {name=l155 lab=T1B1}
C {lab_pin.sym} 600 3150 0 0 {name=l156 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 3120 0 0 {name=CT2B1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3090 0 0 {name=l157 lab=T2B1}
C {lab_pin.sym} 1200 3150 0 0 {name=l158 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 3120 0 0 {name=CT1B2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 3090 0 0 {name=l159 lab=T1B2}
C {lab_pin.sym} 1800 3150 0 0 {name=l160 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=CT2B2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l161 lab=T2B2}
C {lab_pin.sym} 0 3390 0 0 {name=l162 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 3360 0 0 {name=CT1B3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3330 0 0 {name=l163 lab=T1B3}
C {lab_pin.sym} 600 3390 0 0 {name=l164 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1200 3360 0 0 {name=CT2B3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3330 0 0 {name=l165 lab=T2B3}
C {lab_pin.sym} 1200 3390 0 0 {name=l166 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MCL l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l169 lab=L}
C {lab_pin.sym} -20 3600 0 0 {name=l170 lab=VC}
C {lab_pin.sym} 20 3570 0 1 {name=l171 lab=FL}
C {lab_pin.sym} 20 3600 0 1 {name=l172 lab=VDDA}
T {cascode, holds FL about 0.35 V below VDDA so that MF keeps its drain above S2A at 4 fC} 60 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MCR l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3630 0 1 {name=l173 lab=R}
C {lab_pin.sym} 580 3600 0 0 {name=l174 lab=VC}
C {lab_pin.sym} 620 3570 0 1 {name=l175 lab=FR}
C {lab_pin.sym} 620 3600 0 1 {name=l176 lab=VDDA}
T {cascode, FR level matched to FL} 660 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3600 0 0 {name=RCB w=0.5u l=135u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1200 3630 0 0 {name=l178 lab=PC}
T {cascode bias drop, 0.35 V: 50 mV saturation margin for MPL at ss_hot} 1260 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3600 0 0 {name=MCB l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3630 0 1 {name=l179 lab=VC}
C {lab_pin.sym} 1780 3600 0 0 {name=l180 lab=VC}
C {lab_pin.sym} 1820 3570 0 1 {name=l181 lab=PC}
C {lab_pin.sym} 1820 3600 0 1 {name=l182 lab=VDDA}
T {cascode bias diode, current density of MCL} 1860 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MTC l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l183 lab=VC}
C {lab_pin.sym} -20 3840 0 0 {name=l184 lab=NBIAS}
C {lab_pin.sym} 20 3870 0 1 {name=l185 lab=VSSA}
C {lab_pin.sym} 20 3840 0 1 {name=l186 lab=VSSA}
T {cascode bias sink, 5 uA} 60 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3840 0 0 {name=CVC model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {lab_pin.sym} 600 3810 0 0 {name=l187 lab=VDDA}
C {lab_pin.sym} 600 3870 0 0 {name=l188 lab=VC}
T {cascode gate decoupling} 660 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3840 0 0 {name=CFL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 3810 0 0 {name=l189 lab=FL}
C {lab_pin.sym} 1200 3870 0 0 {name=l190 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 3840 0 0 {name=CFR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 3810 0 0 {name=l191 lab=FR}
C {lab_pin.sym} 1800 3870 0 0 {name=l192 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 4080 0 0 {name=CVCP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4050 0 0 {name=l193 lab=VC}
C {lab_pin.sym} 0 4110 0 0 {name=l194 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 4080 0 0 {name=CPC model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 4050 0 0 {name=l195 lab=PC}
C {lab_pin.sym} 600 4110 0 0 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4320 0 0 {name=MCA l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l197 lab=XA}
C {lab_pin.sym} -20 4320 0 0 {name=l198 lab=OUT}
C {lab_pin.sym} 20 4350 0 1 {name=l199 lab=XA}
C {lab_pin.sym} 20 4320 0 1 {name=l200 lab=VSSA}
T {integration capacitor, section A, in for the short strips. An open section still leaves about 14% on OUT} 60 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4320 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4290 0 1 {name=l201 lab=XA}
C {lab_pin.sym} 580 4320 0 0 {name=l202 lab=RANGE0}
C {lab_pin.sym} 620 4350 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} 620 4320 0 1 {name=l204 lab=VSSA}
T {section A switch at the grounded plate, under 1 kOhm, closed by RANGE0 high} 660 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4320 0 0 {name=MCB l=4u w=3.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4290 0 1 {name=l205 lab=XB}
C {lab_pin.sym} 1180 4320 0 0 {name=l206 lab=OUT}
C {lab_pin.sym} 1220 4350 0 1 {name=l207 lab=XB}
C {lab_pin.sym} 1220 4320 0 1 {name=l208 lab=VSSA}
T {integration capacitor, section B, out for the long strips} 1260 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4320 0 0 {name=MSB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4290 0 1 {name=l209 lab=XB}
C {lab_pin.sym} 1780 4320 0 0 {name=l210 lab=GB}
C {lab_pin.sym} 1820 4350 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 1820 4320 0 1 {name=l212 lab=VSSA}
T {section B switch, opened by RANGE1 high, so both pins low give the 5 pF setting. Wide, since its on-resistance costs gain in that setting} 1860 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l213 lab=GB}
C {lab_pin.sym} -20 4560 0 0 {name=l214 lab=RANGE1}
C {lab_pin.sym} 20 4590 0 1 {name=l215 lab=VSSD}
C {lab_pin.sym} 20 4560 0 1 {name=l216 lab=VSSD}
T {RANGE1 inverter} 60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4560 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4530 0 1 {name=l217 lab=VDDD}
C {lab_pin.sym} 580 4560 0 0 {name=l218 lab=RANGE1}
C {lab_pin.sym} 620 4590 0 1 {name=l219 lab=GB}
C {lab_pin.sym} 620 4560 0 1 {name=l220 lab=VDDD}
T {RANGE1 inverter} 660 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4560 0 0 {name=CXA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 4530 0 0 {name=l221 lab=XA}
C {lab_pin.sym} 1200 4590 0 0 {name=l222 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1800 4560 0 0 {name=CXB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 4530 0 0 {name=l223 lab=XB}
C {lab_pin.sym} 1800 4590 0 0 {name=l224 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 4800 0 0 {name=CGB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4770 0 0 {name=l225 lab=GB}
C {lab_pin.sym} 0 4830 0 0 {name=l226 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 600 4800 0 0 {name=CCX model=cap_cmim w=2.5u l=2.5u spiceprefix=X m=1}
C {lab_pin.sym} 600 4770 0 0 {name=l227 lab=Y}
C {lab_pin.sym} 600 4830 0 0 {name=l228 lab=OD}
T {compensation added with section B out: without B the loop loses the damping of RI into Ci, 42 deg at ss and 85 C with bcs passives} 660 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4770 0 1 {name=l229 lab=FR}
C {lab_pin.sym} 1180 4800 0 0 {name=l230 lab=GB}
C {lab_pin.sym} 1220 4830 0 1 {name=l231 lab=Y}
C {lab_pin.sym} 1220 4800 0 1 {name=l232 lab=VDDA}
T {compensation switch, on the cascode source side, closed by RANGE1 high} 1260 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4800 0 0 {name=MSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4770 0 1 {name=l233 lab=Y}
C {lab_pin.sym} 1780 4800 0 0 {name=l234 lab=GB}
C {lab_pin.sym} 1820 4830 0 1 {name=l235 lab=OD}
C {lab_pin.sym} 1820 4800 0 1 {name=l236 lab=VSSA}
T {holds the open plate at OD, which a cap_cmim plate behind an open switch cannot find at DC} 1860 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5040 0 0 {name=CY model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5010 0 0 {name=l237 lab=Y}
C {lab_pin.sym} 0 5070 0 0 {name=l238 lab=VSSA}
