polka-triplet core paths: gain of each path at 2 MHz with the lo held, core on the real tia and bias
.include ../circuit/core.sp
.include ../circuit/tia.sp
.include ../circuit/bias.sp

.param vdd=1.2
.param sa=1 sb=0 sc=1 code_a=4

VDD vdd 0 {vdd}

* final lo drives held through 100 ohm, true and complement
VLOP_A lop_as 0 {vdd*sa}
VLON_A lon_as 0 {vdd*(1-sa)}
VLOP_B lop_bs 0 {vdd*sb}
VLON_B lon_bs 0 {vdd*(1-sb)}
VLOP_C lop_cs 0 {vdd*sc}
VLON_C lon_cs 0 {vdd*(1-sc)}
RLOP_A lop_as lop_a 100
RLON_A lon_as lon_a 100
RLOP_B lop_bs lop_b 100
RLON_B lon_bs lon_b 100
RLOP_C lop_cs lop_c 100
RLON_C lon_cs lon_c 100

VRF sp 0 dc 0 ac 1
RSP sp rf_p 225
RSN 0 rf_n 225

* path a stepped through its codes, b and c at mid-code
VTA2 ta2 0 {vdd*floor(code_a/4)}
VTA1 ta1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
VTA0 ta0 0 {vdd*(code_a-2*floor(code_a/2))}
RT2A ta2 trim_a2 1k
RT1A ta1 trim_a1 1k
RT0A ta0 trim_a0 1k
RT2B vdd trim_b2 1k
RT1B 0 trim_b1 1k
RT0B 0 trim_b0 1k
RT2C vdd trim_c2 1k
RT1C 0 trim_c1 1k
RT0C 0 trim_c0 1k

CLP if_p 0 1p
CLN if_n 0 1p

XCORE rf_p rf_n lop_a lon_a lop_b lon_b lop_c lon_c sum_p sum_n if_n if_p iref_a iref_b iref_c
+ trim_a2 trim_a1 trim_a0 trim_b2 trim_b1 trim_b0 trim_c2 trim_c1 trim_c0 vdd 0 core
XTIA sum_p sum_n sum_p sum_n if_p if_n cmfb cmfb iref_tia vocm vdd 0 tia
XBIAS iref_a iref_b iref_c iref_tia vocm vdd 0 bias

* routes outside the core, 0.2 ff per um
CW_SUMP sum_p 0 20f
CW_SUMN sum_n 0 20f
CW_IREFA iref_a 0 40f
CW_IREFB iref_b 0 40f
CW_IREFC iref_c 0 40f
CW_IREFT iref_tia 0 40f
CW_VOCM vocm 0 40f

.control
set num_threads=1
foreach state 101 110 011
  if $state = 101
    alterparam sa=1
    alterparam sb=0
    alterparam sc=1
  end
  if $state = 110
    alterparam sa=1
    alterparam sb=1
    alterparam sc=0
  end
  if $state = 011
    alterparam sa=0
    alterparam sb=1
    alterparam sc=1
  end
  foreach code 0 1 4 5 6 7
    alterparam code_a=$code
    reset
    ac lin 1 2e6 2e6
    let g = (v(if_p) - v(if_n)) / (v(rf_p) - v(rf_n))
    let gre = real(g)
    let gim = imag(g)
    echo "$state $code $&gre $&gim" >> paths.txt
  end
end
.endc
.end
