* a cut-down chain for the noise-group tests
.subckt switch_quad rf_p rf_n lop lon if_p if_n vss
XM1 rf_p lop if_p vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends switch_quad
.subckt if_lna gn_p gp_p out_p vdd vss
XMN_P out_p gn_p vss vss sg13_lv_nmos w=24u l=0.5u ng=4
XMP_P out_p gp_p vdd vdd sg13_lv_pmos w=256u
+ l=0.5u ng=16
XMG_P mid vdd gn_p vss sg13_lv_nmos w=0.15u l=30u ng=1
XMPD vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=2
.ends if_lna
.subckt core rf_p rf_n lop_a lon_a sum_p vdd vss
XRB_P rf_p vss vss rppd w=0.5u l=37u
XQA rf_p rf_n lop_a lon_a if_ap if_an vss switch_quad
XLA gn_ap gp_ap sum_p vdd vss if_lna
.ends core
.subckt tia in_p out_p vdd vss
XM1 mid in_p tail vss sg13_lv_nmos w=100u l=1u ng=10
.ends tia
