# Summing-node shift from the ICMFB autozero switch

## Cause

With the autozero gate changed to lvt devices (nfet_01v8_lvt 0.42 um by 0.15 um, pfet_01v8_lvt 0.84 um by 0.35 um), the conversion bench at tt gave a summing-node common-mode shift of -0.88 mV, and -1.12 mV in one mismatch sample, against the 1 mV row. The channel charge of the larger PMOS lands on the amplifier input when P1E falls, and the loop then moves TAIL, and with it the summing nodes, by the same voltage. After that was balanced, a conversion run at ss_hot gave a settling error of 0.092% against 0.1%. Leakage of about 24 pA into the amplifier input at 125 C charged the 0.5 pF sampling capacitor, so TAIL and the summing nodes drifted by 0.05 mV/us, and the settling figure compares the sampling edge with the end of a PH2 that is 10 us longer.

## Fix

The autozero gate is 0.84 um wide on both devices and carries a half-size dummy of each on the amplifier input, driven by the opposite phase, so the channel charge cancels to first order. The sampling capacitor is 1 pF, which halves both the injection error and the drift. The conversion bench then gives 0.05 mV at tt (-0.03 to 0.08 mV over its mismatch samples), and the conversion deck run with the corner models outside sign-off gives 0.19 mV and a settling error of 0.069% at ss_hot, and -0.09 mV and 0.021% at ss_cold.
