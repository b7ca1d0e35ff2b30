.subckt lo_buffer lo_a lo_b lo_c lop_a lon_a lop_b lon_b lop_c lon_c vdd_lo vss

* phase a input
* about 17 fF on the lo source
XNin_a lo_inv_a lo_a vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.578p ps=8.16u pd=4.08u
XPin_a lo_inv_a lo_a vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* phase a true branch
XNtrue1_a true1_a lo_inv_a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.425p ps=6.36u pd=3.18u
XPtrue1_a true1_a lo_inv_a vdd_lo vdd_lo sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.561p ps=7.96u pd=3.98u
XNtrue2_a true2_a true1_a vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.442p ps=6.56u pd=3.28u
XPtrue2_a true2_a true1_a vdd_lo vdd_lo sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=0.952p ps=12.56u pd=6.28u

* phase a complement branch
* pass gate always on, in place of true1. both branches were sized together
* at tt, ss_cold and ff_hot for skew and duty, so resize them together.
XNpass_a comp1_a vdd_lo lo_inv_a vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XPpass_a comp1_a vss lo_inv_a vdd_lo sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XNcomp_a comp2_a comp1_a vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.476p ps=6.96u pd=3.48u
XPcomp_a comp2_a comp1_a vdd_lo vdd_lo sg13_lv_pmos w=5.7u l=0.13u ng=2 as=1.938p ad=0.969p ps=12.76u pd=6.38u

* phase a drivers, placed at quad a
* about 32 fF of switch gates and route on each output
XNdrvp_a lop_a true2_a vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvp_a lop_a true2_a vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u
XNdrvn_a lon_a comp2_a vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvn_a lon_a comp2_a vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u

* phase a crossing alignment
* keep this pair weak. a stronger one slows the edges and barely moves the skew.
XNxp_a lop_a lon_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxp_a lop_a lon_a vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNxn_a lon_a lop_a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxn_a lon_a lop_a vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* phase b input
XNin_b lo_inv_b lo_b vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.578p ps=8.16u pd=4.08u
XPin_b lo_inv_b lo_b vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* phase b true branch
XNtrue1_b true1_b lo_inv_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.425p ps=6.36u pd=3.18u
XPtrue1_b true1_b lo_inv_b vdd_lo vdd_lo sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.561p ps=7.96u pd=3.98u
XNtrue2_b true2_b true1_b vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.442p ps=6.56u pd=3.28u
XPtrue2_b true2_b true1_b vdd_lo vdd_lo sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=0.952p ps=12.56u pd=6.28u

* phase b complement branch
XNpass_b comp1_b vdd_lo lo_inv_b vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XPpass_b comp1_b vss lo_inv_b vdd_lo sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XNcomp_b comp2_b comp1_b vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.476p ps=6.96u pd=3.48u
XPcomp_b comp2_b comp1_b vdd_lo vdd_lo sg13_lv_pmos w=5.7u l=0.13u ng=2 as=1.938p ad=0.969p ps=12.76u pd=6.38u

* phase b drivers, placed at quad b
XNdrvp_b lop_b true2_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvp_b lop_b true2_b vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u
XNdrvn_b lon_b comp2_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvn_b lon_b comp2_b vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u

* phase b crossing alignment
XNxp_b lop_b lon_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxp_b lop_b lon_b vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNxn_b lon_b lop_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxn_b lon_b lop_b vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* phase c input
XNin_c lo_inv_c lo_c vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.578p ps=8.16u pd=4.08u
XPin_c lo_inv_c lo_c vdd_lo vdd_lo sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* phase c true branch
XNtrue1_c true1_c lo_inv_c vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.425p ps=6.36u pd=3.18u
XPtrue1_c true1_c lo_inv_c vdd_lo vdd_lo sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.561p ps=7.96u pd=3.98u
XNtrue2_c true2_c true1_c vss vss sg13_lv_nmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.442p ps=6.56u pd=3.28u
XPtrue2_c true2_c true1_c vdd_lo vdd_lo sg13_lv_pmos w=5.6u l=0.13u ng=2 as=1.904p ad=0.952p ps=12.56u pd=6.28u

* phase c complement branch
XNpass_c comp1_c vdd_lo lo_inv_c vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XPpass_c comp1_c vss lo_inv_c vdd_lo sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XNcomp_c comp2_c comp1_c vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.476p ps=6.96u pd=3.48u
XPcomp_c comp2_c comp1_c vdd_lo vdd_lo sg13_lv_pmos w=5.7u l=0.13u ng=2 as=1.938p ad=0.969p ps=12.76u pd=6.38u

* phase c drivers, placed at quad c
XNdrvp_c lop_c true2_c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvp_c lop_c true2_c vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u
XNdrvn_c lon_c comp2_c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
XPdrvn_c lon_c comp2_c vdd_lo vdd_lo sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=1.836p ps=22.96u pd=11.48u

* phase c crossing alignment
XNxp_c lop_c lon_c vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxp_c lop_c lon_c vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNxn_c lon_c lop_c vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPxn_c lon_c lop_c vdd_lo vdd_lo sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends
