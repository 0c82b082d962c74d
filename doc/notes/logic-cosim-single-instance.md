# One co-simulated sequencer per ngspice run

## Cause

libvvp, the Icarus engine behind d_cosim, holds its design in global state and can run one simulation per process. A deck with two instances of the co-simulated sequencer stops with a segmentation fault after libvvp reports "This VVP simulation has already run and can not be reused". A single instance also runs only the first analysis of the process. An `op` ahead of the `tran`, or a second `tran` after `reset`, prints the same message and leaves HOLD and VALID frozen at their last values while ngspice still exits with status 0. Loading a second copy of libvvp.so through lib_args does not help, because the VPI module binds to the first copy, and the Verilator route (vlnggen) also crashed with two instances.

## Fix

The view is left as it is, and every bench that co-simulates the sequencer holds exactly one instance and runs exactly one transient, with no analysis before it. Cases that need several front ends either run as separate decks or take the kit-cell view of the sequencer, which has no such limit. The limit is stated in netlist/sequencer_cosim.spice and in the design note of the sequencer.
