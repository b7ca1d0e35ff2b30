* no capacitors
.subckt core a b
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends core
