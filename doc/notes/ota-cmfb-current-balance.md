# Output common mode off VCM by the sources' current deficit

## Cause

The switched-capacitor CMFB sets the output mean at VCM + (CMC - VBN), so it is exact only when the sinks balance the sources with CMC at VBN. With the fold nodes held 0.2 V below VDD at ss_hot, the PMOS sources run close to their VDS,sat and deliver less than their bias diode, and with one of the two sink units on CMC the output mean sat 51 mV low at ss_hot and 49 mV low at ff_hot (scratch runs with an ideal common-mode servo, reading CMC - VBN). That much of the low output's 0.35 V of headroom cannot be lost.

## Fix

Both sink units of each side are on CMC, so the CMFB steers the whole sink and the same current deficit needs half the CMC offset (-22 mV at ss_hot, -21 mV at ff_hot, -8 mV at tt, -2 mV at ss_cold). A replica of the fold source at its own VDS would take the rest away, and was not built. Wider PMOS sources on a line of their own moved the offset to the other sign (+27 to +54 mV), because their bias diode was fed by an NMOS unit at a larger VDS than the sinks.

With the final sizes the full-scale bench of the whole sign-off run (extracted core) puts the output mean 24 to 28 mV below VCM at ss_hot and 18 to 23 mV below at ff_hot. The low output then sits at 0.33 V at ss_hot, 0.1 V above the sinks, where the boosted cascode still holds 71 dB of gain in the sizing check.
