# droop_ctrl timing at 200 MHz
current_design droop_ctrl

# The flow reads clk_period from this line for ABC's delay target.
set clk_period 5.0
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# A decision starts on the falling edge and reaches trip at most 2.2 ns later (the latency
# budget), and at least 0.5 ns later (fast corner latency less margin).
set_input_delay $port_budget -clock clk [get_ports {rst_n code_req[*] channel_req[*] clear}]
set_input_delay -max 2.2 -clock clk -clock_fall [get_ports trip]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports trip]
set_output_delay $port_budget -clock clk [get_ports {valid droop flag count[*]}]

# code, sel and en must reach the monitor before the falling edge starts its next decision,
# with 0.5 ns left for the switch tree and the mux decoder.
set_output_delay -max 0.5 -clock clk -clock_fall [get_ports {code[*] sel[*] en}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] sel[*] en}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# en drives the mux decoder's three enable legs, sel the select inverters and NAND3 inputs
set_load 0.02 [get_ports {en sel[*]}]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
