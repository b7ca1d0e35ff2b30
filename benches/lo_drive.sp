polka-triplet lo_drive: lo buffer into three switch quads, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param flo=1932e6 tlo={1/flo} tedge=30p

VDDLO vdd_lo 0 {vdd}

* lo phases from a 100 ohm source with real edges
VLOA lo_as 0 pulse(0 {vdd} {0*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOB lo_bs 0 pulse(0 {vdd} {1*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
VLOC lo_cs 0 pulse(0 {vdd} {2*tlo/3} {tedge/0.8} {tedge/0.8} {tlo/2-tedge/0.8} {tlo})
RLOA lo_as lo_a 100
RLOB lo_bs lo_b 100
RLOC lo_cs lo_c 100

* routes as in the top level, long ones to the inputs and short ones to the quads
CW_LOA lo_a 0 25f
CW_LOB lo_b 0 25f
CW_LOC lo_c 0 25f
CW_LOPA lop_a 0 4f
CW_LONA lon_a 0 4f
CW_LOPB lop_b 0 4f
CW_LONB lon_b 0 4f
CW_LOPC lop_c 0 4f
CW_LONC lon_c 0 4f

XLO lo_a lo_b lo_c lop_a lon_a lop_b lon_b lop_c lon_c vdd_lo 0 lo_buffer

* switch quads as the real load, rf pins on the 450 ohm source and if nodes to 0 v
XQA rf_p rf_n lop_a lon_a if_ap if_an 0 switch_quad
XQB rf_p rf_n lop_b lon_b if_bp if_bn 0 switch_quad
XQC rf_p rf_n lop_c lon_c if_cp if_cn 0 switch_quad
RSP rf_p 0 225
RSN rf_n 0 225
RIFAP if_ap 0 1k
RIFAN if_an 0 1k
RIFBP if_bp 0 1k
RIFBN if_bn 0 1k
RIFCP if_cp 0 1k
RIFCN if_cn 0 1k

.option method=gear

.control
set num_threads=1
save lop_a lon_a lop_b lon_b lop_c lon_c vdd_lo i(VDDLO) i(VLOA) i(VLOB) i(VLOC)
* three lo periods to settle, four measured, and one more for the last edges
tran 0.5p 4.2n 0 1p
let supply = v(vdd_lo)
let i_lo = -i(VDDLO)
let i_in_a = -i(VLOA)
let i_in_b = -i(VLOB)
let i_in_c = -i(VLOC)
set wr_singlescale
set wr_vecnames
wrdata lo_drive.dat lop_a lon_a lop_b lon_b lop_c lon_c supply i_lo i_in_a i_in_b i_in_c
.endc
.end
