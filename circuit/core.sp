.include switch_quad.sp
.include if_lna.sp

.subckt core rf_p rf_n lop_a lon_a lop_b lon_b lop_c lon_c sum_p sum_n srv_p srv_n iref_a iref_b iref_c
+ trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0 trim_c2 trim_c1 trim_c0 vdd vss
* rf pins held at 0 v
XRB_P rf_p vss vss rppd w=0.5u l=37u
XRB_N rf_n vss vss rppd w=0.5u l=37u

* path a
XQA rf_p rf_n lop_a lon_a if_ap if_an vss switch_quad
XCNA_P if_ap gn_ap cap_cmim w=80u l=80u
XCPA_P if_ap gp_ap cap_cmim w=80u l=80u
XCNA_N if_an gn_an cap_cmim w=80u l=80u
XCPA_N if_an gp_an cap_cmim w=80u l=80u
XLA gn_ap gp_ap gn_an gp_an sum_p sum_n srv_p srv_n iref_a trim_a2 trim_a1 trim_a0 vdd vss if_lna

* path b
XQB rf_p rf_n lop_b lon_b if_bp if_bn vss switch_quad
XCNB_P if_bp gn_bp cap_cmim w=80u l=80u
XCPB_P if_bp gp_bp cap_cmim w=80u l=80u
XCNB_N if_bn gn_bn cap_cmim w=80u l=80u
XCPB_N if_bn gp_bn cap_cmim w=80u l=80u
XLB gn_bp gp_bp gn_bn gp_bn sum_p sum_n srv_p srv_n iref_b trim_b2 trim_b1 trim_b0 vdd vss if_lna

* path c
XQC rf_p rf_n lop_c lon_c if_cp if_cn vss switch_quad
XCNC_P if_cp gn_cp cap_cmim w=80u l=80u
XCPC_P if_cp gp_cp cap_cmim w=80u l=80u
XCNC_N if_cn gn_cn cap_cmim w=80u l=80u
XCPC_N if_cn gp_cn cap_cmim w=80u l=80u
XLC gn_cp gp_cp gn_cn gp_cn sum_p sum_n srv_p srv_n iref_c trim_c2 trim_c1 trim_c0 vdd vss if_lna
.ends core
