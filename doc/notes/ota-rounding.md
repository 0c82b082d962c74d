# Rounded sizes missed a bound of the geometric program

## Cause

The first solution of the geometric program sat exactly on the noise bound. Rounding each variable to the nearest whole finger moved the simulated noise 0.1% over it, so the check in ngspice failed.

## Fix

The program aims 3% inside every bound, for the error of the fitted monomials. The rounded result is the whole-finger neighbour of the solution (each variable rounded down or up, the tail to an even number of units) that has the least predicted power and meets every bound by the fitted models. The rounded sizes are then simulated, and `make sizing` fails when a bound is missed.
