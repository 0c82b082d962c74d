# Rounded sizes missed a bound of the geometric program

## Cause

The first solution of the geometric program sat exactly on the noise bound. Rounding each variable to the nearest whole finger moved the simulated noise 0.1% over it, so the check in ngspice failed.

## Fix

The program aims 3% inside every bound, for the error of the fitted monomials. The rounded result is the whole-finger neighbour of the solution (each variable rounded down or up, the tail to an even number of units) that has the least predicted power and meets every bound by the fitted models. The rounded sizes are then simulated, and `make sizing` fails when a bound is missed.

## Second failure

When the sweep took S1 and S2 at the sizes of the switch block, the PH1 phase margin stopped
binding and the program lowered the tail to 4.45 units. Its cheapest neighbour, four units,
met every bound by the models but missed the gain bound (1351 against 1413) and the noise
bound in simulation, because the fitted gain is about 7% high there.

Fix: the neighbours that the models put inside the bounds are simulated in order of
predicted power, and the first that meets every bound in ngspice is kept. The sizing summary
lists each one that was tried.
