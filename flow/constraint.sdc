# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PHASE CAPTURE
# The falls of c1 and c2 clock the capture flops, a domain of their own. The period only gives STA
# an edge to measure from.
create_clock -name cmp1 -period 10 [get_ports c1]
create_clock -name cmp2 -period 10 [get_ports c2]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# c1 and c2 follow the ramps, which step on clock edges, through about 10 ns of comparator
# delay, so they have no fixed phase. 2 ns stands for the comparator output stage and the wire
# into the column. pd, rst_n and mode12 come from the sensor's timing generator, a register on
# the same clock, so 2 ns covers its clock-to-output delay and the row wiring.
set inputs [get_ports {c1 c2 pd rst_n mode12}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay 2 -clock clk $inputs

# PHASES
# PHk lags CLK by k eighths of a clock. The phases reach only the capture flops, which take them
# at a comparator fall with no fixed place in the clock, so those paths are not timed. A capture
# flop left metastable costs at most one LSB12.
set phases [get_ports {ph[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $phases
for {set k 0} {$k < 8} {incr k} {
  set_input_delay [expr {1.25 * $k}] -clock clk [get_ports "ph\[$k\]"]
}
set_false_path -from $phases -to [get_clocks {cmp1 cmp2}]

# CAPTURE TO CLK
# A phase word is copied on the falling CLK edge that counts its fall, at least 5 ns after the
# fall, so these paths are timed against 5 ns and the logic bench checks the 5 ns on every read.
# c1 and c2 also reach the samplers as data, which their input delay above times against CLK, so
# STA's second reading of that wire as a cmp1 or cmp2 clock is cut.
set_false_path -from [get_clocks {cmp1 cmp2}] -through [get_ports {c1 c2}]
set_max_delay 5 -from [get_clocks {cmp1 cmp2}] -to [get_clocks clk]
set_min_delay 0 -from [get_clocks {cmp1 cmp2}] -to [get_clocks clk]

# OUTPUTS
set_load 0.005 [all_outputs] ;# a buf_2 input and its wire, pF
set_output_delay 2 -clock clk [all_outputs]
