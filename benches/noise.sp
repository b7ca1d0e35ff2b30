polka-triplet noise figure estimate: .noise with the lo held, gain from a transient, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param flo=1932e6 tlo={1/flo} tedge=30p
.param frf=5798e6 arf=1m

VDD vdd 0 {vdd}
VDDLO vdd_lo 0 {vdd}

* held at a = 1, b = 0, c = 1 for the operating point, running in the transient
VLOA lo_as 0 dc {vdd} pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 dc 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 dc {vdd} pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

* the source resistance is noiseless here, its share is added in the post step
VRFP sp 0 dc 0 ac 1 sin(0 {arf/2} {frf})
VRFN sn 0 dc 0 sin(0 {-arf/2} {frf})
RSP sp rf_p 225 noisy=0
RSN sn rf_n 225 noisy=0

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
noise v(if_p,if_n) VRFP lin 2 1.9e6 2e6
setplot noise1
wrdata noise.dat onoise_spectrum
* each generator's share at 2 mhz, a pts_per_summary of 1
noise v(if_p,if_n) VRFP lin 1 2e6 2e6 1
setplot noise3
print all > noise_groups.txt
save if_p if_n sp sn
tran 2p 0.3u 0 20p
let vif = v(if_p) - v(if_n)
let vemf = v(sp) - v(sn)
wrdata gain.dat vif vemf
.endc
.end
