polka-triplet loop gains: tia differential and common mode, and the lnas' dc servo, schematic
.include ../circuit/polka_triplet.sp

.param vdd=1.2

VDD vdd 0 {vdd}

* lo held at a = 1, b = 0, c = 1, drives from a 100 ohm source
VLOH loh 0 {vdd}
RLOPA loh lop_a 100
RLONA 0 lon_a 100
RLOPB 0 lop_b 100
RLONB loh lon_b 100
RLOPC loh lop_c 100
RLONC 0 lon_c 100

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

XCORE rf_p rf_n lop_a lon_a lop_b lon_b lop_c lon_c sum_p sum_n srv_p srv_n iref_a iref_b iref_c
+ trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0 trim_c2 trim_c1 trim_c0 vdd 0 core
XTIA sum_p sum_n fb_p fb_n if_p if_n cm_out cm_in iref_tia vocm vdd 0 tia
XBIAS iref_a iref_b iref_c iref_tia vocm vdd 0 bias

* the servo follows the outputs at dc and is held for the tia loops, closed for its own
RHP if_n srvh_p 1Meg
RHN if_p srvh_n 1Meg
CHP srvh_p 0 1
CHN srvh_n 0 1
VINJSP srv_p srvh_p dc 0 ac 0
VINJSN srv_n srvh_n dc 0 ac 0
IINJSP 0 srv_p dc 0 ac 0
IINJSN 0 srv_n dc 0 ac 0

* loop breaks: series sources from the return side to the forward side, and current injection
VINJP sum_p fb_p dc 0 ac 0
VINJN sum_n fb_n dc 0 ac 0
IINJP 0 sum_p dc 0 ac 0
IINJN 0 sum_n dc 0 ac 0
VINJC cm_in cm_out dc 0 ac 0
IINJC 0 cm_in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
print v(sum_p) v(sum_n) v(if_p) v(if_n) v(vocm)

alter @VINJP[acmag] = 0.5
alter @VINJN[acmag] = 0.5
alter @VINJN[acphase] = 180
ac dec 40 1e3 1e10
let vfwd = v(sum_p) - v(sum_n)
let vret = v(fb_p) - v(fb_n)
wrdata loop_dv.dat vfwd vret

alter @VINJP[acmag] = 0
alter @VINJN[acmag] = 0
alter @IINJP[acmag] = 0.5
alter @IINJN[acmag] = 0.5
alter @IINJN[acphase] = 180
ac dec 40 1e3 1e10
let iret = (i(VINJP) - i(VINJN)) / 2
wrdata loop_di.dat iret

alter @IINJP[acmag] = 0
alter @IINJN[acmag] = 0
alter @VINJC[acmag] = 1
ac dec 40 1e3 1e10
let vfwd = v(cm_in)
let vret = v(cm_out)
wrdata loop_cv.dat vfwd vret

alter @VINJC[acmag] = 0
alter @IINJC[acmag] = 1
ac dec 40 1e3 1e10
let iret = i(VINJC)
wrdata loop_ci.dat iret

alter @IINJC[acmag] = 0
alter RHP = 1m
alter RHN = 1m
alter CHP = 1e-18
alter CHN = 1e-18
alter @VINJSP[acmag] = 0.5
alter @VINJSN[acmag] = 0.5
alter @VINJSN[acphase] = 180
ac dec 40 10 1e10
let vfwd = v(srv_p) - v(srv_n)
let vret = v(srvh_p) - v(srvh_n)
wrdata loop_sv.dat vfwd vret

alter @VINJSP[acmag] = 0
alter @VINJSN[acmag] = 0
alter @IINJSP[acmag] = 0.5
alter @IINJSN[acmag] = 0.5
alter @IINJSN[acphase] = 180
ac dec 40 10 1e10
let iret = (i(VINJSP) - i(VINJSN)) / 2
wrdata loop_si.dat iret
.endc
.end
