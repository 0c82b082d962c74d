# Identical devices refused by Magic

With the shadowing fixed, the second of two equal devices (the same generator and parameters) was not placed. Magic printed `Can't place a cell on an exact copy of itself`, and the instance could not be named.

## Cause

`magic::gencell` places each new instance at the box, and every instance was created with the box at the origin before being moved to its row. Equal parameters give the same cell, so the second instance would have covered the first exactly.

## Fix

Each instance is created at its own place, 100 um apart along x, and then moved to its row.
