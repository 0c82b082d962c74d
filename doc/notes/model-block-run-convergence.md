# The OTA block run of the model did not converge

## Cause

The first block run set each output level by altering the offset sources and solving a fresh operating point. Every solution needed source stepping, some levels failed outright, and the run took 12 minutes at tt. A DC sweep of one offset source, each point starting from the last, then failed at its first step, and ngspice named a pnp of the bias block's supply detector. The detector is a comparator with hysteresis, and its second stable state stops the continuation.

## Fix

The block run holds the bias lines at sources set to the end of the bias block's own start-up run at the same corner, solves one operating point at zero output for the AC runs, and sweeps one offset source outwards from zero in each direction. The model bench takes about one minute a corner.

## Lost readouts

In the first block run, ngspice's `print ... > file` inside the loop wrote the values of one level into the file named for another, and left most files empty. The readouts are now two `wrdata` files of the DC sweeps, read by their column names.
