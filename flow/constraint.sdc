# nt_search on the radio's 32 MHz crystal clock
current_design nt_search
source /opt/signoff/sdc.tcl

create_clock -name clk -period 31.25 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# start comes from the radio's logic on the same clock, and the outputs go back to it
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 [get_ports start]
set_input_delay {*}$outside -min 0.0 [get_ports start]
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# osc and rst_n are asynchronous. Each still gets a bound on its delay to the first register, but no hold check,
# because osc goes to a synchroniser and rst_n only resets registers.
set_max_delay 10.0 -from [get_ports {osc rst_n}]
set_false_path -hold -from [get_ports {osc rst_n}]
