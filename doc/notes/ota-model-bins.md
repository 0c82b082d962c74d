# No model bin for a device wider than 100 um

## Cause

A PMOS cascode of 16 fingers of 8 um (W = 128 um) stopped the run with `could not find a valid modelname`. The kit's binned models for the 1.8 V devices end at a total width of 100 um, and ngspice bins on the total width of the instance, not on the finger width.

## Fix

Every device of the OTA, CMFB and ICMFB is at most 100 um wide. The sizing sweep keeps its ranges inside that limit (24 input fingers of 4 um, 12 source units of 8 um), and a device that must be wider is drawn as repeated instances.

The sign-off now reads the kit's continuous models (libs.tech/combined/continuous), which have no width bins. A 144 um pfet_01v8_lvt of 12 fingers runs in them at tt (a one-device operating point with the sign-off header), so the sources MP1 and MP2 and the ICMFB's M6 are single 144 um instances. The binned models were not run again.
