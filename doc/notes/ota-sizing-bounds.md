# Geometric program infeasible, then blind to the frozen PH1 noise

## Cause

With the boosters in the sweep, three things went wrong in turn.

- Aiming every bound inside by the largest held-out error of its fit made the program infeasible. The PH1 phase margin fits with an R^2 under 0.5 and a largest error of 32%, so its bound of 65 degrees was aimed at 90 degrees, which no sample reaches.
- The noise bound was on the PH2 output noise alone. The program then took the largest input pair (24 fingers), whose gate capacitance raises the noise gain of the PH1 noise frozen on the summing nodes, and the noise bench gave 0.506 fF at ss_hot against the 0.5 fF of the specification.
- A result of 9 input fingers could not be drawn as a common-centroid quad of equal units.

## Fix

Every bound is aimed inside by the held-out RMS error of its fit, and the check of the rounded neighbours in ngspice at both corners stands behind it. The sweep computes the input-referred noise per sample at tt, the PH2 output noise added in power to the PH1 summing-node noise times (Csum + Cf) / Cf, with the pair's gate capacitance from the operating point, and the program bounds it at 0.41 fF. The input pair is sampled and rounded in steps of two fingers, like the tail. The kept result gives 0.46 fF at ss_hot in the whole sign-off run.
