# Asynchronous paths of the sequencer in the stock flow

## Cause

OpenSTA leaves the preset and clear arcs of a flop untimed by default, so no path from PD or BRDY through SET_B reached HOLD or VALID, and the 5 ns bound covered only PD to VALID through its own gate. A slip that takes VALID from HOLD alone (`assign VALID = ~HOLD`) left PD with no timed path to VALID and passed the flow at 4.678 ns of slack against 4.258 ns for the sequencer (slow corner).

With the arcs enabled and a 5 ns bound from PD and BRDY to HOLD and VALID, the slip still passed, at 3.380 ns against 3.377 ns. The gate that makes VALID is timed from its latest input, and in both designs that is HOLD, reached through SET_B, so the route through the gate never shows in the slack.

## Fix

The timing script enables the arcs before it reads the design and stops if they stay disabled. PD and BRDY are bounded to HOLD and BRDY to VALID with 5 ns. The route from PD to VALID through the flops is a false path, because it reaches the gate after PD itself and never decides when VALID falls, and the route through the gate has a bound of 1 ns, which gives 0.258 ns of slack at the slow corner. The timing script stops when no timed path from PD to VALID is left outside the flops, so the slip fails the flow. HOLD and VALID have path delays of 2.2 us from PH1, the length of its high phase. Figures from `make flow` and from scratch timing runs of the same routed designs, outside CI.
