* dac, extracted by Magic
.subckt cell out g s vss
X0 out g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
X1 s g out vss sg13_lv_nmos ad=0.4p pd=4u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X2 out g s vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=0.13u pre_layout=0
X3 out g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=4u l=0.13u pre_layout=0
X4 out s s vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=4u l=2u pre_layout=0
X6 g s vss rppd l=19.25u w=0.5u b=0
X7 out g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4u l=0.13u m=2 pre_layout=0
Cw0 out g 1.5e-15
Cw1 s vss 2e-15
.ends cell
