polka-triplet transient check of the noise estimate: seeded 4kTR sources, schematic
.include ../circuit/polka_triplet.sp

* the random sources' hold and sizes are set ahead of the header by measure/noise_check.py, which
* also puts a source in series with every switch channel; the LO, trim pins and loads are the chain's
.param vdd=1.2
.param flo=1932e6 tlo={1/flo} tedge=30p

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

* lo phases from a 100 ohm source with real edges
VLOA lo_as 0 pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

* the 450 ohm source as two 225 ohm halves, each with its own 4kTR at 290 k and no tone
VNSP sp 0 dc 0 trrandom(2 {noise_hold} 0 {sigma_source})
VNSN sn 0 dc 0 trrandom(2 {noise_hold} 0 {sigma_source})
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
@analysis
.endc
.end
