polka-triplet output offset with the lo held, one mismatch sample per run, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

RLOA vdd_lo lo_a 100
RLOB 0 lo_b 100
RLOC vdd_lo lo_c 100

RSP rf_p 0 225
RSN rf_n 0 225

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
op
let offset_mv = 1e3 * (v(if_p) - v(if_n))
let output_cm_v = (v(if_p) + v(if_n)) / 2
print offset_mv output_cm_v
.endc
.end
