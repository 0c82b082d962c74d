# PMOS booster loops under 60 degrees

## Cause

Broken at the cascode gate that it drives, with the charge-transfer loop closed, each PMOS booster loop crossed at 15 to 17 MHz with 48.6 to 54.6 degrees on the extracted core. A 240 fF capacitor at each booster output brought the crossover down to 6 to 8 MHz and left 48.9 (ss_cold) to 55.2 degrees (ff_hot), so the missing phase did not come from a pole above the old crossover. Reading the fold node and the mirror node in the same run at tt showed the booster's own mirror pole near 10 MHz: the diode and mirror devices, 4 um by 4 um at a quarter of a unit current each, lag 38 degrees at 8 MHz, and half of the booster's signal passes through them. The fold node added 13 degrees there.

## Fix

The PMOS booster mirror is 4 um by 2 um, which moves its pole to about 30 MHz, and each PMOS booster output has 390 fF (14 um by 14 um MIM to VDD). Each loop was run on a copy of the extracted netlist with the mirror length and the capacitor changed alone and together, at the process and temperature of tt and ss_cold. These copies ran at 1.8 V at both, because the bench then overrode the corner's supply (see the note on the stability bench's supply):

| Change | tt | ss_cold |
|---|---|---|
| 240 fF, mirror L 4 | 50.7 deg at 7.6 MHz | 48.9 deg at 7.5 MHz |
| 450 fF, mirror L 4 | 59.2 deg at 5.6 MHz | 58.2 deg at 5.5 MHz |
| 240 fF, mirror L 2 | 57.0 deg at 8.4 MHz | 55.4 deg at 8.1 MHz |
| 390 fF, mirror L 2 | 63.9 deg at 6.5 MHz | 62.2 deg at 6.3 MHz |

The capacitor alone would have crossed at 5.5 MHz, under the autozero loop's crossover in that run (5.8 MHz). With the drawn change, and each corner at its own supply, the PMOS loops keep 64.3 to 68.8 degrees at 4.6 to 6.7 MHz, above the autozero loop's 4.1 to 6.0 MHz at each corner, and the NMOS loops 75.6 to 78.1 degrees (`signoff sim signoff/stelric.toml stability`, extracted core, five corners).
