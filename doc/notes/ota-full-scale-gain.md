# OTA gain lost at full scale at ss_hot

## Cause

At ss_hot with dC = +250 fF the outputs sit at 0.36 and 1.26 V, which leaves about 0.35 V to each rail for a source and a cascode. At 125 C a device needs four to five thermal voltages (0.14 to 0.17 V) before its output resistance recovers, so no split of the 0.35 V kept both devices of a plain cascode in that region. A scratch sweep of plain cascodes with ideal cascode bias, wide sinks and long sources (PMOS sources up to 400 um by 4 um, cascodes up to 100 um by 2 um, sink and fold headroom from 0.15 to 0.3 V) never gave more than 51 dB at full scale, against the 63 dB that keeps the finite-gain error under 1% at beta = 0.071. The landed circuit gave 39.7 dB there and -4.2% of conversion error at +250 fF.

## Fix

Every cascode gate is driven by a booster of its own. The NMOS boosters hold each sink at VNS and the PMOS boosters hold each fold node at VPS, two references that the bias block takes from its resistor string (0.23 V above VSS and 0.19 V below VDD at ss_hot). A cascode left 0.1 V then still multiplies the source's output resistance by the booster gain, and the gain at full scale at ss_hot is 71 dB with the common-mode loop closed (mid-swing 88 dB, sizing summary). The conversion error at +250 fF at ss_hot is -0.76% in the whole sign-off run with the extracted core.

The NMOS booster is a PMOS pair with an NMOS mirror load, and the PMOS booster is the mirror image. Both have standard-threshold inputs (pfet_01v8 and nfet_01v8), because an input must sit a full VSD above the cascode gate it drives, and with lvt inputs the NMOS boosters were in triode at ff and 125 C (see the note on the low-supply ramp).
