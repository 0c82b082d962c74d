# Sweep and sign-off ran ngspice in different modes

## Cause

The same stability deck gave 64.2 degrees of autozero phase margin under `signoff sim` and 62.2 degrees in a plain ngspice run, and the crossover differed by 10%. The sign-off runs start ngspice with `set ngbehavior=hsa`, and the sizing sweep ran without it, so the sweep fitted a slightly different circuit.

## Fix

The sweep writes a .spiceinit with `set ngbehavior=hsa` and `set num_threads=1` into build/sizing and runs ngspice there. The geometric program was solved again on that sweep. Scratch runs need the same setting before they are compared with sign-off figures.
