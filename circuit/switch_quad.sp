.subckt switch_quad rf_p rf_n lop lon if_p if_n vss
* sized at ss_hot, where r_on and the temperature both raise the switch term: about 1 kohm there,
* 720 ohm at tt, on the flat part of the noise floor (doc/noise_budget.md)
XM1 rf_p lop if_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 rf_n lop if_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 rf_p lon if_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 rf_n lon if_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends switch_quad
