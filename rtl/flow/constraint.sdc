set period 5000.0

create_clock -name PH1 -period $period [get_ports PH1]
set_clock_uncertainty -setup 0.2 [get_clocks PH1]
set_clock_uncertainty -hold 0.05 [get_clocks PH1]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the switch block forms P1 = PH1 or HOLD, so HOLD must settle while PH1 is still high. HOLD and VALID
# get path delays from PH1 rather than output delays, because an output delay would also count against
# the bounds from PD and BRDY below and leave them far negative
set ph1_high 2200.0
set_max_delay $ph1_high -from [get_clocks PH1] -to [get_ports {HOLD VALID}]
set_min_delay 0.0 -from [get_clocks PH1] -to [get_ports {HOLD VALID}]

# PD and BRDY are asynchronous to PH1. they reach the flops only through the reset, whose release
# the two stages synchronise. both get a 5 ns bound to the outputs instead of a clock budget, and no
# removal or hold check. these routes run through the flops' set pins, which OpenSTA times only with
# the preset and clear arcs enabled, as the timing script does before it reads the design
set_max_delay 5.0 -from [get_ports {PD BRDY}] -to [get_ports HOLD]
set_max_delay 5.0 -from [get_ports BRDY] -to [get_ports VALID]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {PD BRDY}]
set_false_path -hold -from [get_ports {PD BRDY}]

# PD lowers VALID through its own gate. its route through SET_B and HOLD reaches the same gate later
# and never decides when VALID falls, so it is left out, and the gate's route gets 1 ns, which the
# route through SET_B (about 1.5 ns at the slow corner) would not meet
set_max_delay 1.0 -from [get_ports PD] -to [get_ports VALID]
set_false_path -setup -from [get_ports PD] -through [all_registers -output_pins] -to [get_ports VALID]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
