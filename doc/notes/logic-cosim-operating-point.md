# HOLD low in the operating point of the co-simulated view

## Cause

d_cosim sets every output to zero before the Verilog has run, and Icarus only runs once the transient starts. The operating point of a bench with the co-simulated sequencer is therefore solved with HOLD and VALID low, even while PD is high. HOLD rises about 0.2 ns into the transient, when the reset reaches the output through the bridges. The kit-cell view has no such step, because its flops settle in the operating point.

## Fix

None in the view, since any extra gating in the netlist would copy the reset logic outside the RTL. A bench that depends on the reset state at the start begins with PD high and measures nothing in the first nanoseconds. The step is stated in a comment of netlist/sequencer_cosim.spice.
