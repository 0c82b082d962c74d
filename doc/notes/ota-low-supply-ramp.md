# Samples flagged valid at ff_hot while the supply still climbs

## Cause

The whole-front-end ramp (benches/frontramp.sp) climbs from 1.35 to 1.62 V with PD low, in steps taken in PH1. At ff_hot the supply detector's trip is at its lowest (1.55 V nominal, 1.526 V at minus three sigma), and VALID rises near 1.56 to 1.58 V. There the front end converts full scale lower than at 1.62 V, because the OTA's gain at full scale falls with the supply at ff and 125 C (65.6 dB at 1.62 V and 61.8 dB at 1.56 V with the first boosters, scratch operating points), and each step of the supply leaves a tail of about +0.06% that decays over a few periods while the CMFB follows VCM. Samples within the ±3% of the conversion rows are then more than 0.1% off the settled output at 1.62 V, and the ramp_cases row counts them.

## Attempts

1. The first boosted OTA: 1 to 3 wrong samples in each of the 20 mismatch runs at ff_hot (±250 fF), the worst 0.41% low at 1.566 V.
2. Standard-threshold pfet_01v8 inputs in the NMOS boosters, because the lvt inputs were in triode at ff (VSD 0.33 V against a VDS,sat of 0.47 V, a booster gain of 2.3). The full-scale gain at ff, 125 C, 1.56 V rose from 63.7 to 68.5 dB and at ss_hot from 71.5 to 76.2 dB. The nominal ramp at ff_hot then has one wrong sample, 0.18% low at 1.580 V. Kept.
3. Refresh capacitors of the CMFB as large as its sense capacitors, so that a step of VCM settles in fewer periods. The tail after the last step fell from +0.064% to +0.048% and halved each period, but the first valid sample was still 0.19% low at 1.580 V. Reverted.

The row stays in signoff/pending with its figure from the last whole sign-off run. The remaining error is the supply dependence of the full-scale conversion below 1.62 V at ff_hot, which the detector's window cannot avoid: a trip above 1.59 V at ff_hot would leave the ss_cold samples, 15 mV higher, too close to 1.62 V.
