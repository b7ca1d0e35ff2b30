.subckt bias iref_a iref_b iref_c iref_tia vocm vdd vss

* beta multiplier, 1:4
* 8 um channels hold the current within about 3% over 1.08 to 1.32 v. at 2 um the drain-induced
* barrier lowering of the pair moved it by 20%.
XMn1 ngate ngate vss vss sg13_lv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMn2 pgate ngate vr vss sg13_lv_nmos w=80u l=8u ng=4 as=20.4p ad=13.6p ps=122u pd=81.36u
XRr vr vss vss rppd w=1u l=34.5u
XMp1 ngate pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
XMp2 pgate pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u

* mirror outputs
* 96 um2 each, for matching between the three lna currents
XMoa iref_a pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
XMob iref_b pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
XMoc iref_c pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
XMot iref_tia pgate vdd vdd sg13_lv_pmos w=24u l=4u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u

* start-up
* once ngate is up, xmsn pulls start low and xmsi sits with its gate below its source.
* the long pull-up then draws well under 0.2 ua. xmsn must stay strong enough at the
* lowest ngate (about 0.3 v), or xmsi leaks into the core.
XMsp start ngate vdd vdd sg13_lv_pmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn start ngate vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsi pgate start ngate vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output common-mode reference
* the capacitor holds vocm against kickback from the tia's cmfb reference gates
XRd1 vdd vocm vss rhigh w=1u l=150u
XRd2 vocm vss vss rhigh w=1u l=150u
XCd vocm vss cap_cmim w=26u l=26u
.ends bias
