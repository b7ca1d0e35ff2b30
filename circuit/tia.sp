.subckt tia in_p in_n fb_p fb_n out_p out_n cm_out cm_in iref vocm vdd vss

* bias mirror
* short, wide channels keep the current density low, for tail headroom at ff_hot where v_x is lowest
XMbias iref iref vss vss sg13_lv_nmos w=18u l=0.5u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMtail tail iref vss vss sg13_lv_nmos w=90u l=0.5u ng=5 as=19.8p ad=19.8p ps=110.2u pd=110.2u

* input pair
* weak inversion, 100 um2 per device for offset
XM1 mid_n in_p tail vss sg13_lv_nmos w=200u l=1u ng=20 as=40.8p ad=34p ps=248.2u pd=206.8u
XM2 mid_p in_n tail vss sg13_lv_nmos w=200u l=1u ng=20 as=40.8p ad=34p ps=248.2u pd=206.8u

* first-stage loads
* xm3 and xm4 are diode-connected in common mode only, through the rhigh pair. with plain
* current-source loads, r_f and the tail's output resistance close a positive common-mode
* loop (gain about 7) that gave a second operating point with both outputs at vss.
XM3 mid_n mid_cm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 mid_p mid_cm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRcmp mid_p mid_cm vss rhigh w=1u l=67u
XRcmn mid_n mid_cm vss rhigh w=1u l=67u
XM5 mid_n cm_in vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6 mid_p cm_in vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* output stage
XM7 out_p mid_p vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
XM8 out_n mid_n vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
* 14 units, so the cmfb sits near mid-range with the dc current into r_f
XM9 out_p iref vss vss sg13_lv_nmos w=252u l=0.5u ng=14 as=53.28p ad=47.88p ps=293.9u pd=257.3u
XM10 out_n iref vss vss sg13_lv_nmos w=252u l=0.5u ng=14 as=53.28p ad=47.88p ps=293.9u pd=257.3u

* miller compensation
XRzp mid_p zero_p vss rppd w=1u l=10u
XRzn mid_n zero_n vss rppd w=1u l=10u
XCcp zero_p out_p cap_cmim w=26u l=26u
XCcn zero_n out_n cap_cmim w=26u l=26u

* common-mode sense
XMct1 cm_tail_p iref vss vss sg13_lv_nmos w=18u l=0.5u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMct2 cm_tail_n iref vss vss sg13_lv_nmos w=18u l=0.5u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMc1 cm_out out_p cm_tail_p vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMc2 cm_ref vocm cm_tail_p vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMc3 cm_out out_n cm_tail_n vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XMc4 cm_ref vocm cm_tail_n vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* error amplifier loads
XMd1 cm_out cm_out vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd2 cm_ref cm_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedback network, 6 kohm and a 10 mhz if pole
* below 8 kohm the loop keeps enough gain at 4.5 mhz against the three lnas' low output resistance
XRfp fb_p out_p vss rppd w=2u l=46.2u
XRfn fb_n out_n vss rppd w=2u l=46.2u
XCfp fb_p out_p cap_cmim w=42u l=42u
XCfn fb_n out_n cap_cmim w=42u l=42u

* lo ripple shunt
XCsp in_p vss cap_cmim w=44.5u l=44.5u
XCsn in_n vss cap_cmim w=44.5u l=44.5u
.ends tia
