polka-triplet chain: three tones from a 450 ohm source, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param flo=1932e6 tlo={1/flo} tedge=30p
.param frf=5798e6 fflat=5800.5e6 ffund=1935.25e6
.param arf=1m aflat=1m afund=10m
* the fundamental's if of 3.25 mhz keeps every if tone 1.25 mhz from the others. The fit starts
* at 0.05 us and takes in the if nodes' settling, and its 0.5 us window holds 0.62 beats of the
* closest tones, which the least-squares fit separates (doc/notes/ci-time.md)

* supplies, measured separately
VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

* lo phases from a 100 ohm source with real edges
VLOA lo_as 0 pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

* rf source, 225 ohm each side, tones split across the two sides
VRFP1 sp sp1 sin(0 {arf/2} {frf})
VRFP2 sp1 sp2 sin(0 {aflat/2} {fflat})
VRFP3 sp2 0 sin(0 {afund/2} {ffund})
VRFN1 sn sn1 sin(0 {-arf/2} {frf})
VRFN2 sn1 sn2 sin(0 {-aflat/2} {fflat})
VRFN3 sn2 0 sin(0 {-afund/2} {ffund})
RSP sp rf_p 225
RSN sn rf_n 225

* trim at mid-code 4
RT2A vdd trim_a2 1k
RT1A 0 trim_a1 1k
RT0A 0 trim_a0 1k
RT2B vdd trim_b2 1k
RT1B 0 trim_b1 1k
RT0B 0 trim_b0 1k
RT2C vdd trim_c2 1k
RT1C 0 trim_c1 1k
RT0C 0 trim_c0 1k

* the later gm-c filter
CLP if_p 0 1p
CLN if_n 0 1p

XDUT rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd 0 polka_triplet

.option method=gear trtol=20 reltol=2e-3

.control
save if_p if_n rf_p rf_n sp sn xdut.xcore.if_ap xdut.xcore.if_an i(VDD) i(VDDLO) i(VLOA) i(VLOB) i(VLOC)
* from the control section alone, so that batch mode does not run the transient twice
tran 2p 0.55u 0 20p
* in the control section, because a netlist .meas prints its result twice there
meas tran i_core avg i(VDD) from=0.05u to=0.55u
meas tran i_lo avg i(VDDLO) from=0.05u to=0.55u
* charge that each lo phase source delivers, the long route and the input inverter
foreach phase a b c
  let delivered = -i(vlo{$phase})
  let delivered = delivered * (delivered gt 0)
  meas tran q_lo_{$phase} integ delivered from=0.05u to=0.55u
end
let vif = v(if_p) - v(if_n)
let vpin = v(rf_p) - v(rf_n)
let vemf = v(sp) - v(sn)
let vifnode = v(xdut.xcore.if_ap) - v(xdut.xcore.if_an)
set wr_singlescale
set wr_vecnames
wrdata chain.dat vif vpin vemf vifnode
.endc
.end
