# ICMFB loop read as positive feedback on the extracted core

## Cause

The stability bench injected the differential breaks at the OTA inputs and the ICMFB break at ICM in the same AC run, as one series-voltage run and one shunt-current run. On the first extracted core with the three-unit PMOS sources, the differential signal reached the tail through the layout's couplings, and the ICMFB loop, which senses the tail, read it as part of its own return. The bench then stopped at every corner with "loop is not negative feedback at 1000 Hz".

## Fix

The ICMFB break has an AC run of its own for the series voltage and one for the shunt current, so no other source is active while it is measured. The ICMFB loop then reads 74.2 to 75.3 degrees (`signoff sim signoff/stelric.toml stability`, extracted core, five corners). The booster loops, broken at the cascode gates, also have a run each, for the same reason.
