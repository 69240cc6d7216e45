current_design rx_logic

set period 8.0
create_clock -name clk_word -period $period [get_ports clk_word]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set lane_inputs [get_ports {rx_data[*] rx_err[*]}]
set host_inputs [get_ports {rst_n reg_write reg_address[*] reg_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# port delays
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_word]

# the demux changes rx_data and rx_err on the rising edge of ck250, 2 ns after either edge of clk_word
set_input_delay {*}$outside 2.0 $lane_inputs
set_input_delay {*}$outside -clock_fall -add_delay 2.0 $lane_inputs

# the register host and the blocks fed by the code and control outputs each get 30% of the period,
# which leaves the logic 70% of it on a port path and 40% on the combinational read from reg_address to reg_rdata
set port_share 0.3
set_input_delay {*}$outside -max [expr {$port_share * $period}] $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max [expr {$port_share * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
