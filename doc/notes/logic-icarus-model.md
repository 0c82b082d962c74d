# Icarus refused the first model

## Cause

Icarus 13 stopped on an automatic variable declared inside a static always block ("overriding the default variable lifetime is not yet supported"). With the parameter names read by $fscanf into a string and compared in a case statement, every parameter was left unset and the model printed NaN.

## Fix

The names are read into a packed vector, which the case statement compares with string literals. The wake-up keeps a count of PD edges, and each fall of PD schedules the rise of BRDY with a non-blocking assignment of the count after the start-up delay, so a start-up that a later edge of PD overtook lapses. The model also checks that every parameter was read and that the gain levels rise.

## Two more faults of the first model

The sequencer bench found that BRDY never rose when PD was held low from time zero, because the model waited for an edge of PD, and that a parameter missing from the file was silently left at zero (a trip of zero would make BRDY ignore the supply). The wait now also starts when the parameters are loaded with PD low, and the reader stops unless it has read all eight parameters.
