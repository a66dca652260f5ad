* pair, extracted by Magic
.subckt pair A B G VSSA
X0 A G VSSA VSSA sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=4u l=0.5u pre_layout=0
X1 VSSA G A VSSA sg13_lv_nmos ad=2p pd=9u as=1p ps=5u w=4u l=0.5u pre_layout=0
X2 A G VSSA VSSA sg13_lv_nmos ad=1p pd=5u as=3p ps=13u w=4u l=0.5u pre_layout=0
X3 B G VSSA VSSA sg13_lv_nmos ad=1p pd=5u as=2p ps=9u w=4u l=0.5u pre_layout=0
X4 A net_1 VSSA rhigh l=10u w=0.5u
X5 net_1 B VSSA rhigh l=10u w=0.5u
Cw0 A B 2e-15
Cw1 A body 1e-15
Cw2 B body 1e-15
Cw3 VSSA body 8e-15
Cw4 A B 1e-15
Cw5 net_1 VSSA 3e-16
Rfloat0 body 0 1e15
.ends pair
