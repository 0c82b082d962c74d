# Co-simulation voided by a time reversal in the Icarus shim

The first conversion run stopped at the sampling period after wake-up. ngspice printed
`Error: time reversal (1.0001135e-05->1.000110156e-05) in Icarus Shim VPI!`, and sign-off
treats every `Error:` line as a failed run.

Cause: the HOLD edge at a PH1 rising edge makes ngspice reject a time step and back up by a
few picoseconds after the Verilog simulation had already advanced. The shim reports this as
an error when the step back is longer than one Verilog time unit. With a precision of 1 ps
it was.

Fix: the sequencer's timescale is 1 ns / 1 ns. Steps back shorter than 1 ns are then within
one Verilog tick and are not reported. The sequencer's timing is set by the 5 us period, so
the coarser tick changes no behaviour. The conversion, offset and wake-up benches ran
through their wake-up with this setting without the error.
