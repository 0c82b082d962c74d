# pfet_01v8 at L = 20 um fails at ss

A pull-up of pfet_01v8 with W = 0.42 um and L = 20 um stopped every ss run with `Fatal: Pclm = -0.00102272 is not positive`, and the operating point was lost.

## Cause

The kit's bin of pfet_01v8 for the longest channels has a negative Pclm at the ss corner. L = 15 um and shorter bins load without error.

## Fix

The weak pull-up of the start-up uses three pfet_01v8 of 0.42/15 in series, and no device of the block is longer than 15 um.
