.include lo_buffer.sp
.include core.sp
.include tia.sp
.include bias.sp

.subckt polka_triplet rf_p rf_n lo_a lo_b lo_c trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0
+ trim_c2 trim_c1 trim_c0 if_p if_n vdd_lo vdd vss
XLO lo_a lo_b lo_c lop_a lon_a lop_b lon_b lop_c lon_c vdd_lo vss lo_buffer
XCORE rf_p rf_n lop_a lon_a lop_b lon_b lop_c lon_c sum_p sum_n if_n if_p iref_a iref_b iref_c
+ trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0 trim_c2 trim_c1 trim_c0 vdd vss core
XTIA sum_p sum_n sum_p sum_n if_p if_n cmfb cmfb iref_tia vocm vdd vss tia
XBIAS iref_a iref_b iref_c iref_tia vocm vdd vss bias

* estimated wire loads, 0.2 ff per um of route
* the final lo drivers sit beside their quads, 20 um away, and the long
* 125 um routes carry the lo phases to the input inverters instead
CW_LOA lo_a vss 25f
CW_LOB lo_b vss 25f
CW_LOC lo_c vss 25f
CW_LOPA lop_a vss 4f
CW_LONA lon_a vss 4f
CW_LOPB lop_b vss 4f
CW_LONB lon_b vss 4f
CW_LOPC lop_c vss 4f
CW_LONC lon_c vss 4f
* core edge to the tia, 30 um; the routes inside the core come from its extraction
CW_SUMP sum_p vss 6f
CW_SUMN sum_n vss 6f
* bias routes, 200 um
CW_IREFA iref_a vss 40f
CW_IREFB iref_b vss 40f
CW_IREFC iref_c vss 40f
CW_IREFT iref_tia vss 40f
CW_VOCM vocm vss 40f
.ends polka_triplet
