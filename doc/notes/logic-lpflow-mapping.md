# Reset gate mapped to an isolation cell

## Cause

With the tt Liberty alone, ABC mapped the reset term BRDY & ~PD to sky130_fd_sc_hd__lpflow_isobufsrc_1. The function is right, but the lpflow cells are isolation and keep-alive cells for power-gated designs, and the stock flow does not place them.

## Fix

rtl/synth.tcl passes `-dont_use sky130_fd_sc_hd__lpflow_*` and `-dont_use sky130_fd_sc_hd__probe_*` to both dfflibmap and abc. The reset term now maps to sky130_fd_sc_hd__nor2b_1, and the netlist holds only ordinary cells (two dfstp_1, nor2b_1, nor2_1, conb_1).
