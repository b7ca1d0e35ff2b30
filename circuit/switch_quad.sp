.subckt switch_quad rf_p rf_n lop lon if_p if_n vss
* r_on about 1 kohm at tt, the best noise figure of the r_on map (doc/noise_map.md):
* smaller switches load the 450 ohm source less through the if-node capacitance
XM1 rf_p lop if_p vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XM2 rf_n lop if_n vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XM3 rf_p lon if_n vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XM4 rf_n lon if_p vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
.ends switch_quad
