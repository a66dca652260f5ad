v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=VTH}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=IBDISC}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, 4 um2 for 2 mV sigma Vt, weak inversion} 40 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold side, matched to M1} 460 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VTH}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 12 uA, three times the diode} 880 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IBDISC}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBDISC diode, 2 uA per finger} 1300 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=IBDISC}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=IBDISC}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSSA}
