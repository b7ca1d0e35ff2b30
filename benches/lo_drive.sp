polka-triplet lo_drive: lo buffer into the core, every core port terminated as in the chain
.include ../circuit/polka_triplet.sp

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

* rf pins on the 450 ohm source, no tone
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

* the whole top level, so that the core's switch gates and its lo tracks load the buffer
XDUT rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd 0 polka_triplet

.option method=gear

.control
set num_threads=1
save xdut.lop_a xdut.lon_a xdut.lop_b xdut.lon_b xdut.lop_c xdut.lon_c vdd_lo i(VDDLO) i(VLOA) i(VLOB) i(VLOC)
* three lo periods to settle, four measured, and one more for the last edges
tran 0.5p 4.2n 0 1p
foreach phase a b c
  let lop_{$phase} = v(xdut.lop_{$phase})
  let lon_{$phase} = v(xdut.lon_{$phase})
  let i_in_{$phase} = -i(vlo{$phase})
end
let supply = v(vdd_lo)
let i_lo = -i(VDDLO)
set wr_singlescale
set wr_vecnames
wrdata lo_drive.dat lop_a lon_a lop_b lon_b lop_c lon_c supply i_lo i_in_a i_in_b i_in_c
.endc
.end
