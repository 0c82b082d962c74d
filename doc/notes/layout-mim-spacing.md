# Top-plate vias too close to the MIM capacitors

The first DRC of ota_core failed on every MIM capacitor: 24 errors `capm.2b_a` in the kit's KLayout deck (metal3 at least 1.2 um from a bottom plate) and 66 errors `capm.11` in Magic's rules (capm at least 1.34 um from unrelated metal3).

## Cause

The top plate leaves on metal4 and drops to metal3 through a via3, whose metal3 pad and riser lay 1.0 um from the bottom plate and 1.2 um from the capm.

## Fix

The via3 and its riser are 2.0 um outside the bottom plate. The capacitor rows are 4 um apart, so the riser also keeps 1.8 um from the neighbouring plate.
