# NMOS-only supply comparison

Before the pnp detector, the copy of VBP was replaced by a ΔVgs comparison on the detector's own stack (R5 over two nfet_01v8 diodes of 32/8, a copy of the lower diode against four degenerated copies through a pfet_01v8 mirror). A DC sweep of the block alone gave a threshold of 1.52 V at tt, while a 1 ms ramp of the same netlist rose at 1.63 V.

## Cause

The DC sweep reported the falling threshold. The comparison changes its current ratio by only about 1% for each 11 mV of supply, so the hysteresis device (an eighth of the copy) moved the threshold by about 100 mV. Even with the ramp as the measure, the two NMOS diodes made the threshold 90 mV higher at ss than at ff, at 125 C, which leaves no room in a 100 mV window.

## Fix

The approach was dropped for the pnp detector (see Supply trip spread under mismatch), whose Vbe moved by less than 1 mV between ss and ff in an operating point at 0.5 uA. Every threshold since was taken from ramps, not from DC sweeps.
