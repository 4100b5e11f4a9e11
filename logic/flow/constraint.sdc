current_design gain_ctrl

create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set asynchronous [get_ports {RST_N RANGE_REQ WINDOW}]
set outputs [get_ports {GL RANGE READY}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# GL runs a short way to the range switches, RANGE and READY to the controller
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays count from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# RST_N, RANGE_REQ and WINDOW change at any time and each enters a two-flop
# synchroniser. Their paths to the first stage are only bounded at 3 ns, and
# their hold and removal checks are dropped.
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay -ignore_clock_latency 3.0 -from $asynchronous
set_false_path -hold -from $asynchronous

set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
