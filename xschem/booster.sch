v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IBAMP}
C {opin.sym} -400 -140 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI l=0.4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=F}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {input, M1 current density so F sits at the preamp output level} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VCB}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSSA}
T {cascode} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {load cascode} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPS l=1u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 lab=SP}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=PBF}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDDA}
T {load source, 7 x 5 uA, weak inversion for headroom} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R1 w=0.5u l=39u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=F}
T {input resistor, 20 kOhm} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R2 w=0.5u l=311u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 600 270 0 0 {name=l20 lab=F}
T {feedback resistor, gain R2/R1 = 8} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=C2 model=cap_cmim w=6.4u l=6.4u spiceprefix=X m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l21 lab=F}
C {lab_pin.sym} 1200 270 0 0 {name=l22 lab=OUT}
T {R2 C2 integration, sized with the shaper CI to center peaking between ff_cold and ss_hot} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MK l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l23 lab=F}
C {lab_pin.sym} 1780 240 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 1820 270 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 1820 240 0 1 {name=l26 lab=VSSA}
T {sink through R2 lifts the output rest level} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MD l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=IBAMP}
C {lab_pin.sym} -20 480 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} 20 510 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=VSSA}
T {IBAMP diode, 4 units of 1.25 uA} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 480 0 0 {name=RN w=0.5u l=200u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l31 lab=IBAMP}
C {lab_pin.sym} 600 510 0 0 {name=l32 lab=NBIAS}
T {NBIAS filter, 0.5 MOhm} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MN1 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l33 lab=PB}
C {lab_pin.sym} 1180 480 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1220 510 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1220 480 0 1 {name=l36 lab=VSSA}
T {load bias branch} 1260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=MPD l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 1780 480 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1820 450 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1820 480 0 1 {name=l40 lab=VDDA}
T {load bias diode} 1860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=VCP}
C {lab_pin.sym} -20 720 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=VSSA}
T {cascode bias branch} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MPV l=4u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l45 lab=VCP}
C {lab_pin.sym} 580 720 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 620 690 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 620 720 0 1 {name=l48 lab=VDDA}
T {load cascode gate diode} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l49 lab=VCB}
C {lab_pin.sym} 1180 720 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1220 690 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1220 720 0 1 {name=l52 lab=VDDA}
T {input cascode bias current} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=MNV l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l53 lab=VCB}
C {lab_pin.sym} 1780 720 0 0 {name=l54 lab=VCB}
C {lab_pin.sym} 1820 750 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1820 720 0 1 {name=l56 lab=VSSA}
T {input cascode gate diode} 1860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CFNB model=cap_cmim w=25u l=25u spiceprefix=X m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l67 lab=NBIAS}
C {lab_pin.sym} 600 1230 0 0 {name=l68 lab=VSSA}
T {NBIAS decoupling, 0.3 MHz with RN, also quiets the shaper tails} 660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RFPB w=0.5u l=200u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 1200 1230 0 0 {name=l70 lab=PBF}
T {MPS gate filter, 0.5 MOhm} 1260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CFPB model=cap_cmim w=25u l=25u spiceprefix=X m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l71 lab=PBF}
C {lab_pin.sym} 1800 1230 0 0 {name=l72 lab=VDDA}
T {MPS gate decoupling. MPS runs undegenerated in weak inversion, so its gate noise goes straight into OUT} 1860 1190 0 0 0.2 0.2 {}
