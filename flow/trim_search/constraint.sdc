# clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports on clk
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {start meas_valid meas_amp[*]}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 6.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asynchronous. Its release must be synchronised to clk ahead of this block, so the path to
# the registers keeps a bound of half a period in place of the recovery check, and the removal check is
# dropped. The zero input delay only puts the port on clk for check_setup.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
