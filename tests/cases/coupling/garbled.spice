* garbled value
.subckt core if_ap if_bp
Cw0 if_ap if_bp 3e-1x5
.ends core
