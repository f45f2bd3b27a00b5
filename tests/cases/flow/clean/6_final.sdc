current_design cal_fsm
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 5.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fire}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
