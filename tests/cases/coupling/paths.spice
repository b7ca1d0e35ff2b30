* three paths with known couplings
.subckt core if_ap if_an if_bp if_bn if_cp if_cn sum_p vss
Cw0 if_ap if_bn 3e-15
Cw1 if_bn if_ap 1e-15
Cw2 if_bp if_cn 2.5f
Cw3 if_cp if_an 0.5e-15
Cw4 gn_ap gn_an 7e-15
Cw5 xla_s_p if_ap 1e-15
Cw6 gn_bp gn_bn 2e-15
Cw7 gp_cp
+ gp_cn 4e-15
Cw8 if_ap vss 100e-15
Cw9 xlc_mid sum_p 6e-15
Cw10 lop_b if_bp 0.25e-15
Cw11 net_5_1 if_cp 9e-15
X0 if_ap gn_ap cap_cmim l=40u w=80u
.ends core
