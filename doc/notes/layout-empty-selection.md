# Empty selection read as a box at the origin

The first complete layout stopped with `net VCM is not drawn`, and no channel held a source net (TAIL, SINKN and FOLDN were missing too).

## Cause

The script finds the contacts of a generated device with `select area` and `select bbox`, trying ndiffc and then pdiffc. After an empty selection, `select bbox` returns a box of one internal unit at the origin, not an empty list. The search for pdiffc in an nfet therefore replaced the ndiffc box with that unit box, every diffusion column was taken at the origin, and no source escape was drawn.

## Fix

A layer's box is kept only when `what -list` reports selected paint.
