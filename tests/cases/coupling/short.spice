* short line
.subckt core if_ap if_bp
Cw0 if_ap if_bp
.ends core
