# Wrong samples during a continuous supply ramp

A first version of benches/frontramp.sp ramped the supply linearly from 1.35 to 1.8 V in 100 us at tt. Every sample flagged valid during the ramp was 1.5 to 1.8% below the settled one, and the first sample after the ramp ended was within 0.01%. With VEX following the supply, as in the wake-up bench, the errors were 1.5 to 15%.

## Cause

VCM follows the supply, and the summing nodes follow VCM. A change of VCM during PH2 reaches each summing node through its sensor capacitor as (2 pF ± ΔC) ΔVCM, which is a differential charge of 2 ΔC ΔVCM, the same as a change of VEX by ΔVCM. At 4.5 mV/us the change over PH2 was 12 mV, or 1.5% of 0.8 V. The error depends on the ramp rate and not on the detector. A VEX that follows the supply changes the settled output itself.

## Fix

VEX is held at 0.8 V, and the supply climbs in 20 steps, each taken within 1 us of PH1, so every sample is taken at a constant supply. A ramp slower than about 0.6 mV/us would also keep the error under 0.1%.
