current_design cusp_gain_ctrl

set clk_period 50.0
set port_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max [expr {$clk_period * $port_share}] -clock clk [all_inputs -no_clocks]
set_input_delay -min 0.5 -clock clk [all_inputs -no_clocks]
set_output_delay -max [expr {$clk_period * $port_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# rst_n reaches only the synchroniser's asynchronous clears, and the two flops
# take its release at any time
set_false_path -from [get_ports rst_n]

# enable comes from the power controller's domain. Its input delay is kept so
# that the route to the first synchroniser flop stays bounded, and its hold
# check is dropped, because the synchroniser takes a change at any time.
set_false_path -hold -from [get_ports enable]
