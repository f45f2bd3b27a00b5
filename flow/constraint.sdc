current_design cal_fsm

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {fire rst_n}]
set_load 0.01 [all_outputs]

# INPUTS
# The detector latch is strobed by the delay line 2 to 5 ns after the edge at the slow corner,
# and earlier at the fast one, so fire is given the whole spread plus the latch's own delay.
set_input_delay -clock clk -max 5.5 [get_ports fire]
set_input_delay -clock clk -min 1.0 [get_ports fire]

# rst_n is asynchronous. Its release may land anywhere in the cycle, because the two-stage
# synchronizer takes it, so the removal check is dropped and the recovery check is kept as a bound.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# Every output is taken inside the macro on the next edge (code by the delay line, rep_go by the
# control, clear by the detector latch). The min delay stands for the hold time there and the
# clock skew to it.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min -0.2 [all_outputs]
