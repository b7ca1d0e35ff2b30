.subckt lo_phase lo lop lon vdd_lo vss
* input
* about 9 ff on the lo source
XNin lo_inv lo vss vss sg13_lv_nmos w=1.69u l=0.13u ng=1 as=0.5746p ad=0.5746p ps=4.06u pd=4.06u
XPin lo_inv lo vdd_lo vdd_lo sg13_lv_pmos w=3.12u l=0.13u ng=2 as=1.061p ad=0.5304p ps=7.6u pd=3.8u

* true branch
XNtrue1 true1 lo_inv vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u
XPtrue1 true1 lo_inv vdd_lo vdd_lo sg13_lv_pmos w=1.88u l=0.13u ng=1 as=0.6392p ad=0.6392p ps=4.44u pd=4.44u
XNtrue2 true2 true1 vss vss sg13_lv_nmos w=1.03u l=0.13u ng=1 as=0.3502p ad=0.3502p ps=2.74u pd=2.74u
XPtrue2 true2 true1 vdd_lo vdd_lo sg13_lv_pmos w=3.19u l=0.13u ng=2 as=1.085p ad=0.5423p ps=7.74u pd=3.87u

* complement branch
* the pass gate stands in for true1 and drives only the complement inverter. both branches
* were sized together at all four corners for skew and duty, so resize them together.
XNpass comp1 vdd_lo lo_inv vss sg13_lv_nmos w=0.57u l=0.13u ng=1 as=0.1938p ad=0.1938p ps=1.82u pd=1.82u
XPpass comp1 vss lo_inv vdd_lo sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
XNcomp comp2 comp1 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XPcomp comp2 comp1 vdd_lo vdd_lo sg13_lv_pmos w=2.7u l=0.13u ng=2 as=0.918p ad=0.459p ps=6.76u pd=3.38u

* final drivers, placed beside the quad
* the complement driver is wider on purpose, it trims the skew at the slow and fast corners
XNdrvp lop true2 vss vss sg13_lv_nmos w=1.52u l=0.13u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
XPdrvp lop true2 vdd_lo vdd_lo sg13_lv_pmos w=3.79u l=0.13u ng=2 as=1.289p ad=0.6443p ps=8.94u pd=4.47u
XNdrvn lon comp2 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
XPdrvn lon comp2 vdd_lo vdd_lo sg13_lv_pmos w=4.3u l=0.13u ng=2 as=1.462p ad=0.731p ps=9.96u pd=4.98u

* crossing alignment
XNxp lop lon vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XPxp lop lon vdd_lo vdd_lo sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
XNxn lon lop vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XPxn lon lop vdd_lo vdd_lo sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
.ends lo_phase

* one lo_phase per quad, so that the three phases stay identical
.subckt lo_buffer lo_a lo_b lo_c lop_a lon_a lop_b lon_b lop_c lon_c vdd_lo vss
XPHASE_A lo_a lop_a lon_a vdd_lo vss lo_phase
XPHASE_B lo_b lop_b lon_b vdd_lo vss lo_phase
XPHASE_C lo_c lop_c lon_c vdd_lo vss lo_phase
.ends lo_buffer
