# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# c1 and c2 follow the ramps, which step on clock edges, through about 10 ns of comparator
# delay, so they have no fixed phase. 2 ns stands for the comparator output stage and the wire
# into the column. pd and rst_n come from the sensor's timing generator, a register on the same
# clock, so 2 ns covers its clock-to-output delay and the row wiring.
set inputs [get_ports {c1 c2 pd rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay 2 -clock clk $inputs

# OUTPUTS
set_load 0.005 [all_outputs] ;# a buf_2 input and its wire, pF
set_output_delay 2 -clock clk [all_outputs]
