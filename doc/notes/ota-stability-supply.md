# Stability bench at 1.8 V at every corner

## Cause

The stability bench became a command bench (benches/stability.py) when the booster loops were added, because the cascode gates must be split off the booster outputs in the netlist before the deck runs. The script put the sign-off header, which ends with the corner's supply parameter, ahead of the deck's body, and the body's own `.param vdd=1.8` then overrode it. Every corner ran at 1.8 V. It showed in the crossing runs, where ff at 125 C gave the same margins to five digits at 1.62 V as at 1.98 V.

## Fix

The script drops the deck's supply parameter and stops when the header sets none, and a test holds both. Rerun at the five corners, each at its own supply, the lowest margins are 62.1 degrees for the autozero loop and 64.2 degrees for the booster loops (ss_cold), against 64.1 and 62.5 degrees at 1.8 V (`signoff sim signoff/stelric.toml stability`, extracted core).
