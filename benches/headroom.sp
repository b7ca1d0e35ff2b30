polka-triplet headroom and trim: saturation margins and supply current at the operating point, path gains with the lo held
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param sa=1 sb=0 sc=1 code_a=4

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

* lo held in one of the states that the three phases pass through
VLOA lo_as 0 {vdd*sa}
VLOB lo_bs 0 {vdd*sb}
VLOC lo_cs 0 {vdd*sc}
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

VRF sp 0 dc 0 ac 1
RSP sp rf_p 225
RSN 0 rf_n 225

* path a stepped through its codes, b and c at mid-code
VTA2 ta2 0 {vdd*floor(code_a/4)}
VTA1 ta1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
VTA0 ta0 0 {vdd*(code_a-2*floor(code_a/2))}
RT2A ta2 trim_a2 1k
RT1A ta1 trim_a1 1k
RT0A ta0 trim_a0 1k
RT2B vdd trim_b2 1k
RT1B 0 trim_b1 1k
RT0B 0 trim_b0 1k
RT2C vdd trim_c2 1k
RT1C 0 trim_c1 1k
RT0C 0 trim_c0 1k

CLP if_p 0 1p
CLN if_n 0 1p

XDUT rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd 0 polka_triplet

.control
set num_threads=1
op
* v_x, which the tia input pair sits on
let vx_mv = 500 * (v(xdut.sum_p) + v(xdut.sum_n))
echo "vx_mv $&vx_mv" > levels.txt
* v_ds - v_dsat of the current sources
let sat_lna_p_mv = 1e3 * @n.xdut.xcore.{core:lna_p_a}.nsg13_lv_pmos[vsat]
let sat_lna_n_mv = 1e3 * @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[vsat]
let sat_mirror_mv = 1e3 * @n.xdut.xcore.{core:mirror_a}.nsg13_lv_nmos[vsat]
let sat_leg_mv = 1e3 * @n.xdut.xcore.{core:leg_a}.nsg13_lv_nmos[vsat]
let sat_tia_tail_mv = 1e3 * @n.xdut.xtia.xmtail.nsg13_lv_nmos[vsat]
let sat_tia_load_mv = 1e3 * @n.xdut.xtia.xm5.nsg13_lv_pmos[vsat]
let sat_tia_sink_mv = 1e3 * @n.xdut.xtia.xm9.nsg13_lv_nmos[vsat]
let sat_cmfb_tail_mv = 1e3 * @n.xdut.xtia.xmct1.nsg13_lv_nmos[vsat]
let sat_bias_out_mv = 1e3 * @n.xdut.xbias.xmoa.nsg13_lv_pmos[vsat]
echo "sat_lna_p_mv $&sat_lna_p_mv" >> sat.txt
echo "sat_lna_n_mv $&sat_lna_n_mv" >> sat.txt
echo "sat_mirror_mv $&sat_mirror_mv" >> sat.txt
echo "sat_leg_mv $&sat_leg_mv" >> sat.txt
echo "sat_tia_tail_mv $&sat_tia_tail_mv" >> sat.txt
echo "sat_tia_load_mv $&sat_tia_load_mv" >> sat.txt
echo "sat_tia_sink_mv $&sat_tia_sink_mv" >> sat.txt
echo "sat_cmfb_tail_mv $&sat_cmfb_tail_mv" >> sat.txt
echo "sat_bias_out_mv $&sat_bias_out_mv" >> sat.txt

let ron_ohm = 1 / @n.xdut.xcore.{core:switch_lop_a}.nsg13_lv_nmos[gds]
echo "ron_ohm $&ron_ohm" >> levels.txt
let vdd_ua = -1e6 * i(vdd)
echo "vdd_ua $&vdd_ua" > supply.txt

* baseband gain from the pins in three held states, path a at codes 0 1 4 5 6 7
foreach state 101 110 011
  if $state = 101
    alterparam sa=1
    alterparam sb=0
    alterparam sc=1
  end
  if $state = 110
    alterparam sa=1
    alterparam sb=1
    alterparam sc=0
  end
  if $state = 011
    alterparam sa=0
    alterparam sb=1
    alterparam sc=1
  end
  foreach code 0 1 4 5 6 7
    alterparam code_a=$code
    reset
    ac lin 1 2e6 2e6
    let g = (v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n))
    let gre = real(g)
    let gim = imag(g)
    echo "$state $code $&gre $&gim" >> paths.txt
  end
end
.endc
.end
