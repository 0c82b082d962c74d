# The model misses some broken bias states

Scratch runs of the model bench at ss_hot, with one resistor of the bias block changed, were made while choosing the model's planted fault. They show where the block run stops describing the circuit.

| Change | Model error at +200 fF | Transistor error | gain_match_pct |
|---|---|---|---|
| R2 at 3 um, VNS at 31 mV | -0.93% | -7.97% | 7.7 |
| R3 at 2.5 um, fold nodes near VDD | -79.4% | -3.46% | -78.6 |
| R2 at 300 um, VNS at 0.43 V | -0.69% | -1.03% | 0.34 |

## Cause

The block run holds CMC by an ideal servo and the phases static, so its operating point is not the one that the switched-capacitor loop finds when a branch leaves saturation. With R3 short the crossover of the block run fell to 15 kHz, and the model's settling term took the error to -79%.

## What stands

The model is meant for a working bias. In the first two cases the model_match row fails at 7.7% and -78.6%, so the bench shows the disagreement rather than hiding it. The third case is the planted fault vns_resistor, which the model's linearity row catches (0.31% of full scale). The cases were not investigated further.
