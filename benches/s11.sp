polka-triplet s11 by transient reflection through the 1:3 transformer, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param rf_mhz=5800
.param frf={rf_mhz*1e6} flo={(frf-2e6)/3} tlo={1/flo} tedge=30p
.param aport=20m

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

VLOA lo_as 0 pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

* 50 ohm port and the current into the transformer
VPORT ps 0 sin(0 {aport} {frf})
RPORT ps pa 50
VAMM pa pp 0

* off-chip 1:3 transformer, q = 30 at 5.65 ghz in each winding
.param lpri=2n lsec={9*lpri} qx=30 fq=5.65e9
LPRI pp pr {lpri}
RPRI pr 0 {2*3.14159265*fq*lpri/qx}
LSEC s1 s2 {lsec}
RSEC s2 bp_n {2*3.14159265*fq*lsec/qx}
KX LPRI LSEC 0.9
RWP s1 bp_p 1m

* bond wires and pads
LBWP bp_p pad_p 1n
LBWN bp_n pad_n 1n
CPADP pad_p 0 80f
CPADN pad_n 0 80f
RPADP pad_p rf_p 1m
RPADN pad_n rf_n 1m

RT2A vdd trim_a2 1k
RT1A 0 trim_a1 1k
RT0A 0 trim_a0 1k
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

.option method=gear trtol=20 reltol=2e-3

.control
set wr_singlescale
set wr_vecnames
save pp i(VAMM)
* from the control section alone, so that batch mode does not run the transient twice
tran 2p 0.065u 0 15p
let vport = v(pp)
let iport = i(VAMM)
wrdata s11.dat vport iport
.endc
.end
