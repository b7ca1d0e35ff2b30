* the same chain with its core as a flat extraction
.subckt core rf_p rf_n lop_a lon_a sum_p vdd vss
X0 rf_p lop_a if_ap vss sg13_lv_nmos w=1u l=130n
X7 sum_p gp_ap vdd vdd sg13_lv_pmos w=16u l=0.5u
X9 sum_p gn_ap vss vss sg13_lv_nmos w=6u l=0.5u
X12 xla_mid vdd gn_ap vss sg13_lv_nmos w=0.15u l=30u
.ends core
.subckt tia in_p out_p vdd vss
XM1 mid in_p tail vss sg13_lv_nmos w=100u l=1u ng=10
.ends tia
