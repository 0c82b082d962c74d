# PMOS sources in triode at full scale

## Cause

The PMOS boosters hold each fold node at VPS, so the source's VSD is the drop VDD - VPS on R3 of the bias block. With the first PMOS unit (8 um by 1 um, W/L 8) that drop sat below the source's VDS,sat: at ss_hot and +250 fF MP1 and MP2 had VSD 0.194 V against a VDS,sat of 0.221 V (gm/gds 3.7), and the operating points gave -10 to -28 mV of margin at every corner. A source in triode has a low output resistance, so it turned the PMOS boosters' input noise into fold-node current, and the boosters made 46% of the output noise at ss_hot (0.46 fF).

## Fix

The PMOS unit is 48 um by 2 um (W/L 24, three times the old) in the bias block and at every copy of VBP (the OTA's sources and booster tails, the ICMFB's first and second stage), which lowers its VDS,sat at the same current. The cascodes are twice as wide for their own VDS,sat at full scale, each side has one sink unit, and R2 and R3 were set so that the four stacked devices share what the swing leaves at ss_hot. Lowering VNS took the ICMFB's mirror out of saturation, which the note on the ICMFB mirror gives. The operating-point bench now holds each group at 30 mV or more. With R3 at 24.5 um it read 51.6 mV for the sources (ff_hot), 45.9 mV for the PMOS cascodes, 60.6 mV for the NMOS cascodes and 48.3 mV for the sinks (ss_hot) as the least over the five corners (`signoff sim signoff/stelric.toml operating --samples 0`, extracted core). R3 was then shortened for the mismatch samples (see the note on headroom under mismatch). The PMOS boosters' share of the output noise at ss_hot is now 9.4%.
