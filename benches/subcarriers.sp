polka-triplet subcarrier response: gain at the 13 subcarrier ifs with the lo held, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

* lo held at a = 1, b = 0, c = 1
VLOA lo_as 0 {vdd}
VLOB lo_bs 0 0
VLOC lo_cs 0 {vdd}
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

VRFP sp 0 dc 0 ac 0.5
VRFN sn 0 dc 0 ac -0.5
RSP sp rf_p 225
RSN sn rf_n 225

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

.control
set wr_singlescale
set wr_vecnames
* 0.125 to 3.875 mhz in steps of 312.5 khz
ac lin 13 0.125e6 3.875e6
let gain = (v(if_p) - v(if_n)) / (v(sp) - v(sn))
wrdata subcarriers.dat gain
.endc
.end
