* core, extracted by Magic
.subckt amp out in vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=2p pd=11u as=3.5p ps=22u w=10u l=0.5u pre_layout=0
X1 vdd in out vdd sg13_lv_pmos ad=1.5p pd=10u as=2p ps=11u w=10u l=0.5u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=2p pd=11u as=1.5p ps=10u
+ w=10u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X4 vss in out vss sg13_lv_nmos ad=0.5p pd=3u as=1p ps=5u w=4u l=1u pre_layout=0
X5 out bias vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=11u as=2p ps=11u w=10u l=0.5u pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=11u as=3p ps=12u w=10u l=0.5u pre_layout=0
Cw0 out in 1.5e-15
Cw1 in vss 2e-15
.ends amp
