v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IBPRE}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {input, gm about 4 mS at 180 uA in moderate inversion} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VCF}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSSA}
T {cascode, 40 uA} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=PBF}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=SL}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {load, 8 x 5 uA, low vdsat for ss_cold headroom} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R3 w=1u l=14u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=SL}
T {load degeneration, 150 mV} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M4 l=1u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=D1}
C {lab_pin.sym} -20 240 0 0 {name=l16 lab=PEF}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=SE}
C {lab_pin.sym} 20 240 0 1 {name=l18 lab=VDDA}
T {extra source into M1 drain, 28 x 5 uA} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R4 w=1u l=7.2u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 600 270 0 0 {name=l20 lab=SE}
T {extra source degeneration, 280 mV for low noise} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M5 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1180 240 0 0 {name=l22 lab=X}
C {lab_pin.sym} 1220 270 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1220 240 0 1 {name=l24 lab=OUT}
T {follower, long channel, body to source in its own p-well} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M6 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1780 240 0 0 {name=l26 lab=IBPRE}
C {lab_pin.sym} 1820 270 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1820 240 0 1 {name=l28 lab=VSSA}
T {follower sink, 4 x IBPRE} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=RF w=1u l=73u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 0 510 0 0 {name=l30 lab=IN}
T {feedback resistor, 100 kOhm} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=CF model=cap_cmim w=4.5u l=4.5u spiceprefix=X m=1}
C {lab_pin.sym} 600 450 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 600 510 0 0 {name=l32 lab=IN}
T {feedback capacitor, 31 fF, about 76 deg of loop margin at 0.5 and 5 pF} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l33 lab=IBPRE}
C {lab_pin.sym} 1180 480 0 0 {name=l34 lab=IBPRE}
C {lab_pin.sym} 1220 510 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1220 480 0 1 {name=l36 lab=VSSA}
T {IBPRE diode, 5 uA} 1260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 1780 480 0 0 {name=l38 lab=IBPRE}
C {lab_pin.sym} 1820 510 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1820 480 0 1 {name=l40 lab=VSSA}
T {load bias branch} 1860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MB3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=PB}
C {lab_pin.sym} -20 720 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=SB3}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=VDDA}
T {load bias diode} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=RB3 w=1u l=110u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 600 750 0 0 {name=l46 lab=SB3}
T {matches R3 drop} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l47 lab=PE}
C {lab_pin.sym} 1180 720 0 0 {name=l48 lab=IBPRE}
C {lab_pin.sym} 1220 750 0 1 {name=l49 lab=VSSA}
C {lab_pin.sym} 1220 720 0 1 {name=l50 lab=VSSA}
T {extra source bias branch} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l51 lab=PE}
C {lab_pin.sym} 1780 720 0 0 {name=l52 lab=PE}
C {lab_pin.sym} 1820 690 0 1 {name=l53 lab=SB5}
C {lab_pin.sym} 1820 720 0 1 {name=l54 lab=VDDA}
T {extra source bias diode} 1860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RB5 w=1u l=200u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 0 990 0 0 {name=l56 lab=SB5}
T {matches R4 drop} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MB6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l57 lab=VC}
C {lab_pin.sym} 580 960 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 620 930 0 1 {name=l59 lab=SB6}
C {lab_pin.sym} 620 960 0 1 {name=l60 lab=VDDA}
T {cascode bias current} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=RB6 w=1u l=110u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1200 990 0 0 {name=l62 lab=SB6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MB7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l63 lab=VC}
C {lab_pin.sym} 1780 960 0 0 {name=l64 lab=VC}
C {lab_pin.sym} 1820 990 0 1 {name=l65 lab=VSSA}
C {lab_pin.sym} 1820 960 0 1 {name=l66 lab=VSSA}
T {cascode gate diode, sets M1 drain near 0.22 V} 1860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1440 0 0 {name=RFPE w=0.5u l=200u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1410 0 0 {name=l81 lab=PE}
C {lab_pin.sym} 1800 1470 0 0 {name=l82 lab=PEF}
T {M4 gate filter, 0.5 MOhm} 1860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CFPE model=cap_cmim w=25u l=25u spiceprefix=X m=1}
C {lab_pin.sym} 0 1650 0 0 {name=l83 lab=PEF}
C {lab_pin.sym} 0 1710 0 0 {name=l84 lab=VDDA}
T {0.3 MHz corner with RFPE. M4 mirrors the 5 uA bias branch 27 to 1 into D1, so the branch noise must stay below the shaper band} 60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1680 0 0 {name=RFPB w=0.5u l=200u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1650 0 0 {name=l85 lab=PB}
C {lab_pin.sym} 600 1710 0 0 {name=l86 lab=PBF}
T {M3 gate filter, 0.5 MOhm} 660 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1680 0 0 {name=CFPB model=cap_cmim w=25u l=25u spiceprefix=X m=1}
C {lab_pin.sym} 1200 1650 0 0 {name=l87 lab=PBF}
C {lab_pin.sym} 1200 1710 0 0 {name=l88 lab=VDDA}
T {M3 gate decoupling, 0.3 MHz with RFPB} 1260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1680 0 0 {name=RFVC w=0.5u l=200u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1650 0 0 {name=l89 lab=VC}
C {lab_pin.sym} 1800 1710 0 0 {name=l90 lab=VCF}
T {cascode gate filter, 0.5 MOhm} 1860 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CFVC model=cap_cmim w=25u l=25u spiceprefix=X m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l91 lab=VCF}
C {lab_pin.sym} 0 1950 0 0 {name=l92 lab=VSSA}
T {cascode gate decoupling. D1 is not a stiff node, so noise on VC turns into current at X} 60 1910 0 0 0.2 0.2 {}
