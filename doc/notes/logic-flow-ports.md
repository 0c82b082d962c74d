# Stock flow of the sequencer

## Port buffers

Left to itself, the flow buffered the ports with sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, which put about 1 ns into PD to VALID at the slow corner. The flow is told to use buf_2.

## VALID against PD

With VALID constrained by an output delay from PH1, OpenSTA took that delay off the 5 ns bound from PD as well, and the path read about -2495 ns. VALID has a maximum and minimum delay from PH1 instead.

## Slow corner

At 1.60 V the kit's ss cells are slower at -40 C than at 100 C (the flop's clock to output 1.29 against 1.11 ns, timed in OpenROAD with each Liberty view in turn), and the kit has no view at 125 C, so the slow corner is ss_n40C_1v60. The fast corner is ff_n40C_1v95.

## Parasitics

The kit's extraction rules for the stock flow have one corner, so both corners are timed with the same nominal SPEF.
