# Common-mode loop turned the weaker branch into the differential gain

## Cause

With boosters on the NMOS cascodes only, the small-signal gain at full scale measured 65 dB with the common-mode control held, and the conversion still showed a summing-node error of 2.1 mV for 0.886 V of output (52 dB). At full scale one output branch is strong (its cascode has headroom) and the other is weak. A common-mode loop adds the same current to both branches to hold the output mean, and with output resistances R1 and R2 the differential gain becomes gm times 4 R1 R2 / (R1 + R2), so the weaker branch sets it. Without the common-mode loop the gain is the mean of the two branches, which hid the fault.

## Fix

Both cascodes of every branch are boosted, and the sizing sweep and the scratch checks take the full-scale gain with the common-mode loop closed at every frequency. The gain at full scale at ss_hot is then 71 dB (check of the kept sizes in the sizing summary).
