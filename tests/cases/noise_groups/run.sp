* run at tt
.include cells.spice
.subckt top rf_p rf_n lo_a sum_p vdd vss
XCORE rf_p rf_n lo_a lo_b sum_p vdd vss core
XTIA sum_p out vdd vss tia
.ends top
XDUT rf_p rf_n lo_a sum_p vdd 0 top
.end
