polka-triplet start-up: supplies ramped from zero in 1 us and in 100 us, lo held, against the conducting operating point
.include ../circuit/polka_triplet.sp

.param vdd=1.2
.param tramp=1u

* the dc value sets the conducting operating point, the ramp drives the transient
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VDDLO vdd_lo 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* lo held at a = 1, b = 0, c = 1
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

* the default tolerances stall the fast ramp at ss_hot, and with some mismatch samples at ss_cold,
* with a timestep too small
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13

* the operating point is found by gmin stepping from the start: at ff_hot a newton solve from every
* node at zero fails (on a singular matrix at the tia's zero_n, with the present core), and ngspice
* then reaches the same point by gmin stepping anyway
.option noopiter

.control
set wr_singlescale
set wr_vecnames
save xdut.xbias.vr @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_a}.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.{core:lna_n_b}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_b}.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.{core:lna_n_c}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_c}.nsg13_lv_pmos[ids]
op
let iref_ua = 1e6 * @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
echo "iref_op_ua $&iref_ua"
let vr_op = v(xdut.xbias.vr)
let na_op = @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[ids]
let pa_op = @n.xdut.xcore.{core:lna_p_a}.nsg13_lv_pmos[ids]
let nb_op = @n.xdut.xcore.{core:lna_n_b}.nsg13_lv_nmos[ids]
let pb_op = @n.xdut.xcore.{core:lna_p_b}.nsg13_lv_pmos[ids]
let nc_op = @n.xdut.xcore.{core:lna_n_c}.nsg13_lv_nmos[ids]
let pc_op = @n.xdut.xcore.{core:lna_p_c}.nsg13_lv_pmos[ids]
* the slow ramp catches a broken start-up path, which the fast one hides
foreach ramp 1u 100u
  alterparam tramp=$ramp
  reset
  * reset drops the save list, and an unsaved device current reads its last value at every time
  save xdut.xbias.vr @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
  + @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_a}.nsg13_lv_pmos[ids]
  + @n.xdut.xcore.{core:lna_n_b}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_b}.nsg13_lv_pmos[ids]
  + @n.xdut.xcore.{core:lna_n_c}.nsg13_lv_nmos[ids] @n.xdut.xcore.{core:lna_p_c}.nsg13_lv_pmos[ids]
  * 301 us for both ramps: a record that ends 1 us after the last time read reads it wrongly.
  * a 1 us largest step: at 2 us one mismatch sample at ss_cold stalled in the slow ramp with a
  * timestep too small (doc/notes/startup-timestep.md)
  tran 10n 301u 0 1u uic
  let ones = time * 0 + 1
  let vr = v(xdut.xbias.vr)
  let vr_ref = ones * op1.vr_op
  let na = @n.xdut.xcore.{core:lna_n_a}.nsg13_lv_nmos[ids]
  let pa = @n.xdut.xcore.{core:lna_p_a}.nsg13_lv_pmos[ids]
  let nb = @n.xdut.xcore.{core:lna_n_b}.nsg13_lv_nmos[ids]
  let pb = @n.xdut.xcore.{core:lna_p_b}.nsg13_lv_pmos[ids]
  let nc = @n.xdut.xcore.{core:lna_n_c}.nsg13_lv_nmos[ids]
  let pc = @n.xdut.xcore.{core:lna_p_c}.nsg13_lv_pmos[ids]
  let na_ref = ones * op1.na_op
  let pa_ref = ones * op1.pa_op
  let nb_ref = ones * op1.nb_op
  let pb_ref = ones * op1.pb_op
  let nc_ref = ones * op1.nc_op
  let pc_ref = ones * op1.pc_op
  wrdata startup_{$ramp}.dat vr vr_ref na na_ref pa pa_ref nb nb_ref pb pb_ref nc nc_ref pc pc_ref
end
.endc
.end
