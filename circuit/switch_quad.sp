.subckt switch_quad rf_p rf_n lop lon if_p if_n vss
* r_on about 400 ohm at tt with the full supply on the gate
XM1 rf_p lop if_p vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM2 rf_n lop if_n vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM3 rf_p lon if_n vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XM4 rf_n lon if_p vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
.ends switch_quad
