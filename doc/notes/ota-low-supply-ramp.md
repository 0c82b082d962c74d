# Samples flagged valid at ff_hot while the supply still climbs

## Cause

The whole-front-end ramp (benches/frontramp.sp) climbs from 1.35 to 1.62 V with PD low, in steps of 13.5 mV taken in PH1. At ff_hot the supply detector's trip is at its lowest (1.55 V nominal, 1.526 V at minus three sigma), and the first sample flagged valid comes at 1.566 to 1.593 V. Two effects then set the output of a sample apart from the settled output at 1.62 V.

The static conversion falls with the supply at ff and 125 C, because the OTA's gain at full scale falls with it (65.6 dB at 1.62 V and 61.8 dB at 1.56 V with the first boosters, scratch operating points). With the current OTA the settled conversion at 1.5795 V is 0.56% (+250 fF) and 0.31% (-250 fF) below that at 1.62 V in the nominal runs, and up to 0.95% below it at the first valid supply in the mismatch runs. This is a gain error, which the conversion rows judge against ±3%, and not a sample taken too early.

Each step of the supply also leaves a tail, which decays to about 0.6 of itself each period while the CMFB follows VCM. At +250 fF the samples taken in the period of a step and in the one after it are up to 0.23% above the settled output at the same supply. At -250 fF the tail is smaller (0.05% at 1.62 V in the nominal run), but the first valid sample is 0.12 to 0.47% below the settled output at its own supply.

The first version of the measurement compared every valid sample with the last sample of the run at 1.62 V, so it counted the supply dependence of the gain as well as the unsettled samples.

## Fix

A sample flagged valid is now judged against the settled conversion at the supply at which it was taken. After the 1.62 V hold the bench comes back down its top five steps (1.6065 to 1.5525 V) and holds each for seven periods, and the last sample of each hold is the reference for the samples taken at that supply on the way up. The last two samples of a hold that is used must agree within 0.01%, a tenth of the limit, or the measurement fails. Since the tail decays by about 0.6 a period, the reference is then within about 0.015% of its final value. The lowest hold is where the first valid sample falls for a trip at 1.526 V, and a valid sample at a supply that has no hold also fails the measurement.

A sample is wrong when it is more than 0.1% off its reference, or more than 3% off 2 dC Vex / Cf. Cf is read from a replica of the feedback capacitor in the same run, as in the conversion benches. The figures are listed below.

| figure | meaning |
|---|---|
| ramp_wrong_valid | valid samples of the ramp that are wrong (the row's figure) |
| ramp_error_pct | largest difference of a valid sample from its reference |
| ramp_top_difference_pct | difference of a valid sample below 1.62 V from the settled output at 1.62 V, the one furthest from zero |
| ramp_gain_error_pct | error of a valid sample against 2 dC Vex / Cf, the one furthest from zero |
| ramp_reference_drift_pct | largest difference between the last two samples of a hold that is used |
| ramp_valid_vdd_v | supply at the first valid sample |
| ramp_valid_count | valid samples of the ramp |

The bench now runs for 315.5 us in place of 140.5 us. One run took 6.7 to 8.4 min on a shared machine, against 2.7 min before, and the row's 20 mismatch runs took 63 min with two at a time.

## Attempts

1. The first boosted OTA, old measurement: 1 to 3 wrong samples in each of the 20 mismatch runs at ff_hot (±250 fF), the worst 0.41% low at 1.566 V.
2. Standard-threshold pfet_01v8 inputs in the NMOS boosters, because the lvt inputs were in triode at ff (VSD 0.33 V against a VDS,sat of 0.47 V, a booster gain of 2.3). The full-scale gain at ff, 125 C, 1.56 V rose from 63.7 to 68.5 dB and at ss_hot from 71.5 to 76.2 dB. The nominal ramp at ff_hot then had one wrong sample with the old measurement, 0.18% low at 1.580 V. Kept.
3. Refresh capacitors of the CMFB as large as its sense capacitors, so that a step of VCM settles in fewer periods. The tail after the last step fell from +0.064% to +0.048% and halved each period, but the first valid sample was still 0.19% low at 1.580 V with the old measurement. Reverted.
4. The measurement above, with the booster compensation at the booster outputs. Before the change the old measurement gave 3 wrong samples in the nominal +250 fF run, the worst 0.41% low at 1.5795 V. The runs below are `signoff sim signoff/stelric.toml frontramp --corner ff_hot` with `--samples 0` and with `--samples 10 -j 2`, at dcap = 250f and -250f, on the extracted OTA core with the schematics of the bias and the switches. No other corner was run, because the row holds at ff_hot alone.

| run | wrong | ramp_error_pct | ramp_top_difference_pct | ramp_gain_error_pct | ramp_valid_vdd_v | ramp_reference_drift_pct |
|---|---|---|---|---|---|---|
| nominal, +250 fF | 4 | 0.175 | -0.41 | -1.90 | 1.5795 | 0.0041 |
| nominal, -250 fF | 1 | 0.223 | -0.53 | -1.59 | 1.5795 | 0.0021 |
| 10 samples, +250 fF | 3 to 6 | 0.188 to 0.231 | -0.13 to -0.91 | -1.46 to -2.88 | 1.566 to 1.593 | 0.0063 |
| 10 samples, -250 fF | 1 to 2 | 0.117 to 0.466 | -0.30 to -1.07 | -1.16 to -2.42 | 1.566 to 1.593 | 0.0036 |

Every wrong sample is more than 0.1% off the settled output at its own supply, and none is outside ±3%. At +250 fF they are samples taken in the period of a step or in the one after it (0.11 to 0.23% high), and at -250 fF the first one or two valid samples (0.11 to 0.47% low). The row stays in signoff/pending. What remains is the settling of the front end after a step of the supply and in its first valid period, and no longer the supply dependence of the gain.
