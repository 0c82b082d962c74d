set period 5000.0

create_clock -name PH1 -period $period [get_ports PH1]
set_clock_uncertainty -setup 0.2 [get_clocks PH1]
set_clock_uncertainty -hold 0.05 [get_clocks PH1]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the switch block forms P1 = PH1 or HOLD, so HOLD must settle while PH1 is still high
set_output_delay -clock PH1 -max [expr {$period / 2}] [get_ports HOLD]
set_output_delay -clock PH1 -min 0.0 [get_ports HOLD]

# VALID gets the same budget as a path delay from PH1: an output delay would also count against
# the bound from PD below and leave it half a period negative
set_max_delay [expr {$period / 2}] -from [get_clocks PH1] -to [get_ports VALID]
set_min_delay 0.0 -from [get_clocks PH1] -to [get_ports VALID]

# PD and BRDY are asynchronous to PH1. they reach the flops only through the reset, whose release
# the two stages synchronise, and PD reaches VALID through one gate. both get a 5 ns bound instead of
# a clock budget, well inside the delay of PD to the clamps in the switch block, and no
# removal or hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {PD BRDY}]
set_false_path -hold -from [get_ports {PD BRDY}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
