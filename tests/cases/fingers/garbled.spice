.subckt amp out in vss
X0 out in vss vss sg13_lv_nmos ad=1p pd=5u as=1q ps=5u w=4u l=0.5u
.ends amp
