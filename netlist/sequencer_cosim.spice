* sequencer co-simulated in Icarus through d_cosim, outputs driven by kit buffers

.subckt sequencer VDD VSS PD BRDY PH1 HOLD VALID

* input thresholds at half the supply, so they follow a supply ramp
emid mid VSS VDD VSS 0.5
ain [%vd PD mid %vd BRDY mid %vd PH1 mid] [pd_d brdy_d ph1_d] sequencer_in

* libvvp runs one simulation per process, so a deck may hold one instance and run one transient
* d_cosim outputs start at zero, so HOLD is low in the operating point and rises 0.2 ns into the transient
artl [pd_d brdy_d ph1_d] [hold_d valid_d] sequencer_rtl

* output levels are scaled to the supply so each buffer input sits at the rails
aout [hold_d valid_d] [hold_unit valid_unit] sequencer_out
bhold hold_a VSS v = v(hold_unit) * v(VDD, VSS)
bvalid valid_a VSS v = v(valid_unit) * v(VDD, VSS)

xhold hold_a VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xvalid valid_a VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2

* the bridges and the co-simulation default to 1 ns each, far slower than two gates
* a band of zero width keeps unknown states out, because Verilog takes a step into x as an edge
.model sequencer_in adc_bridge (in_low=0 in_high=0 rise_delay=50p fall_delay=50p)
.model sequencer_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=50p)
.model sequencer_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

.ends
