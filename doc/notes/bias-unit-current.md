# Unit current above 5 uA after the PMOS unit was widened

## Cause

R1 was chosen for a unit current of 5 uA at tt and 1.8 V with the first PMOS unit (8 um by 1 um) and its mirror MP2 (16 um by 2 um). For the OTA's headroom the PMOS unit became 48 um by 2 um and MP2 96 um by 4 um, the same two W/L at other lengths. The reference's balance between MN1 and the degenerated MN2 rests on MP1 and MP2 carrying equal currents, and their thresholds at the new lengths differ by another amount, so the reference now settles higher. The startup bench's copy of the NMOS unit reads 7.06 uA at tt and 1.8 V, against 4.98 uA before, and 6.6 to 9.3 uA at the other corners (`signoff sim signoff/stelric.toml startup --samples 0`, five corners).

## Fix

Not changed. Every row is met at this current, with VNS, VPS and the OTA's margins set at it, and the front end draws 0.19 mW at tt against the 1 mW of the specification. Trimming R1 back to 5 uA would lower VNS and VPS with the current, so it must come with a new setting of R2 and R3 and a new sizing run. It was not done in this revision.
