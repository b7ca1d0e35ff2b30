.subckt if_lna gn_p gp_p gn_n gp_n out_p out_n fb_p fb_n iref trim2 trim1 trim0 vdd vss

* amplifying inverters
* long channels and large gates for flicker noise at 2 mhz. the if node already holds its charge,
* so the 1.2 pf of pmos gate costs little there (doc/noise_budget.md). the nmos stays at 12 um2,
* because its gate leakage through the triode bias pulls v_x down (doc/notes/gate-leakage-vx.md)
XMN_P out_p gn_p vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XMP_P out_p gp_p vdd vdd sg13_lv_pmos w=256.08u l=0.5u ng=24 as=47.16p ad=43.53p ps=286.3u pd=264.2u
XMN_N out_n gn_n vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XMP_N out_n gp_n vdd vdd sg13_lv_pmos w=256.08u l=0.5u ng=24 as=47.16p ad=43.53p ps=286.3u pd=264.2u

* common-mode self-bias of the nmos gates
* the outputs meet at mid, so the gates see only the common mode and each inverter stays out of diode connection
XMS_P out_p vdd mid vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS_N out_n vdd mid vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 1.2 megohm into the 9.6 pf coupling capacitor and the gate, 12 us
XMG_P mid vdd gn_p vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMG_N mid vdd gn_n vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* differential dc servo from the tia outputs, crossed for negative feedback
* nmos triode segments like the mid path, so that their ratio, and the loop gain near 4, holds
* over corners. its own pole at s puts the crossover at 7 to 18 khz, below the lowest subcarrier
XMF1_P fb_p vdd f1_p vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF2_P f1_p vdd f2_p vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF3_P f2_p vdd s_p vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF4_P s_p vdd f4_p vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF5_P f4_p vdd gn_p vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF1_N fb_n vdd f1_n vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF2_N f1_n vdd f2_n vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF3_N f2_n vdd s_n vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF4_N s_n vdd f4_n vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF5_N f4_n vdd gn_n vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* differential, so the common-mode start-up does not see it
XCS s_p s_n cap_cmim w=70u l=70u

* pmos gate bias from the mirror
* vbp runs from 0.48 v (ss_cold) to 0.87 v (ff_hot), so an nmos and a pmos triode device share the
* job, and neither leaves the gate hanging at the far end of that range after power-up
* each shortened with the larger coupling capacitor, the pmos less, because it is the low
* resistance of the pair at ff_hot and sets the gate noise there
XMH_P vbp vss gp_p vdd sg13_lv_pmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHN_P vbp vdd gp_p vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMH_N vbp vss gp_n vdd sg13_lv_pmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHN_N vbp vdd gp_n vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* mirror, 1:8 to each amplifying pmos
* both in 10.67u fingers, because the kit's pmos model at l = 0.5u gives less current per um above 12u
XMPD vbp vbp vdd vdd sg13_lv_pmos w=32.01u l=0.5u ng=3 as=7.256p ad=7.256p ps=44.04u pd=44.04u

* reference and trim legs, unit 1.9u/1u, 12.2u fixed plus 1, 2 and 4 units switched
* code 4 gives 2.75x the reference. a step moves the current 9.6%, but only the pmos current of one
* path moves and v_x takes back part of it, so the chain sees 2.6% a step at mid-code at tt and 2.3 to
* 2.9% over the corners (headroom bench)
XMR iref iref vss vss sg13_lv_nmos w=7.2u l=1u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XMB vbp vdd db vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBL db iref vss vss sg13_lv_nmos w=12.2u l=1u ng=2 as=4.148p ad=2.318p ps=25.76u pd=12.96u
XMS0 vbp trim0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML0 d0 iref vss vss sg13_lv_nmos w=1.9u l=1u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
XMS1 vbp trim1 d1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1 d1 iref vss vss sg13_lv_nmos w=3.8u l=1u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
XMS2 vbp trim2 d2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 d2 iref vss vss sg13_lv_nmos w=7.6u l=1u ng=2 as=2.584p ad=1.444p ps=16.56u pd=8.36u
.ends if_lna
