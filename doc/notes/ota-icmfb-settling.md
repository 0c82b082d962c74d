# Slow input common-mode loop

## Cause

With a 1 pF Miller capacitor the ICMFB loop crossed over at 0.3 MHz. In a transient with the reference capacitors at 1.77 pF, the summing-node common mode at the sampling edge was still 1.03 mV away from its value at the fall of P1E, against the 1 mV budget, and most of the error was unfinished settling.

## Fix

The Miller capacitor is 0.4 pF, which moves the crossover to about 0.7 MHz at 89 degrees of phase margin. The input pair and the mirror are twice as long (L = 1 um and 2 um) for more DC gain. The same transient then settles within 1 us of the start of PH2 and leaves 0.41 mV at the sampling edge.
