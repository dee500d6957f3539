# ARONA trim search constraints
current_design arona_sar

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Every input is received by a buf_2 and every output drives one in arona_top.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Comparator and analog controls
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Asynchronous enable
# en only clears the registers. Apart from the synchroniser, none of them leaves
# its reset value before the synchroniser's output rises, so a bound of half a
# period on the release is ample and removal is not checked.
set_max_delay 50 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
