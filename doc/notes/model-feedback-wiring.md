# The model's gain was 0.5% above the transistors'

## Cause

In the first model run at tt the model converted 0.05% low and the transistors 0.53% low, a gain match of 0.48%. The model took Cf from the replica alone. The top level also has a wiring estimate of 2.5 fF from each summing node to its feedback plate, which lies across Cf and is 0.5% of it.

## Fix

The model bench reads the capacitors of the top level that lie across each feedback capacitor (summing node to its own plate, or to the output that feeds it back) and adds their mean to the replica's Cf. The extracted core has no such coupling. The match at tt is then -0.02%.
