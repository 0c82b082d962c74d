# Bias start-up that never released

The first start-up released when a sense copy of MN1 pulled KICK down against two stacked long pfet_01v8 pull-ups. At ff, -40 C, high resistors and 1.98 V an operating point with PD low had KICK at 0.66 V, the start-up device still drawing 274 nA from VBP, and BRDY low. The sequencer would never have left reset.

## Cause

The pull-up current goes with (VDD - Vt)², so it rose 2.4 times between 1.62 and 1.98 V at tt and was largest at ff and cold. The reference current is smallest at -40 C with high resistors. At that crossing the release level was 1.04 times the final current. The same comparator also served as the current condition of BRDY, so its level could not simply be lowered.

## Fix

The start-up now has three stacked pull-ups and a wider sense device (MN9, 1.5/1.5), so it releases well below the final current at every combination of process, temperature, resistors and supply. The current condition of BRDY moved to its own comparator (MP12 against MN12 and R4), a degenerated quarter of MN2 against a quarter of the PMOS unit. Its threshold is set by the ratio of R4 to R1, and it moves by about 10% between 1.62 and 1.98 V.
