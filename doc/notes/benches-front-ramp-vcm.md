# Wrong samples during a continuous supply ramp

A first version of benches/frontramp.sp ramped the supply linearly from 1.35 to 1.8 V in 100 us at tt. Every sample flagged valid during the ramp was 1.5 to 1.8% below the settled one, and the first sample after the ramp ended was within 0.01%. With VEX following the supply, as in the wake-up bench, the errors were 1.5 to 15%.

## Cause

The summing nodes follow VDD during PH2, because the ICMFB holds the input pair's tail against VCP, a bias line referred to VDD. A change ΔV of the summing-node common mode during PH2 draws (2 pF ± ΔC) ΔV through each sensor capacitor, which is a differential charge of 2 ΔC ΔV, the same as a change of VEX by ΔV. At 4.5 mV/us the change over PH2 was 12 mV, or 1.5% of 0.8 V. The error depends on the ramp rate and not on the detector. A VEX that follows the supply changes the settled output itself.

## Fix

VEX is held at 0.8 V, and the supply climbs in 20 steps, each taken within 1 us of PH1, so every sample is taken at a constant supply. By the figures above, only a ramp slower than about 0.3 mV/us would keep the error under 0.1%.

The stepped ramp never moves the supply during a charge transfer, so its figures do not carry over to a continuous ramp, and no bench of the sign-off runs one. The datasheet therefore requires PD to be held high at power-up until the supply has settled within 1.62 to 1.98 V.
