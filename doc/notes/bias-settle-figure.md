# The bias settling figure came out negative

## Cause

The first figure was the time from the counted BRDY rise to the moment that every bias line stays within 0.1% of its final value. The lines settle about 1 us after PD falls and BRDY rises 1.7 to 3.3 us after it, so the figure was -2.2 us at ss_cold (signoff sim of the startup bench, bias block schematic), and a negative figure cannot meet a lone maximum.

## Fix

The start-up bench prints bias_settle_us, from PD falling to the settled lines, and bias_spare_us, what is left of the 5 us after BRDY once they have settled. The project row bias_settle needs a spare of at least zero. The start-up run is 16 us long, so 5 us after the latest BRDY still lies ahead of the last 2 us over which the final values are taken.

## Unloaded booster references

The start-up and ramp benches loaded VBN, VBP, VCN and VCP but left VNS and VPS without the gates of the OTA's booster references. They now carry 55 fF and 155 fF of MIM. In signoff sim of the startup bench the settling moved by at most 4 ns (1.099 against 1.096 us at ss_cold).
