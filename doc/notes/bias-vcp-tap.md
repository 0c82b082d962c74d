# Fold headroom moved VCP and opened the ICMFB loop at ff_hot

## Cause

The PMOS boosters' reference VPS was first taken from the top of R3, the same node that sets VCP through the replica MP4. Shortening R3 from 36 to 26 um for the fold headroom raised VCP by 0.09 V at ff_hot. VCP is the ICMFB's reference and the gate of its load cascode MC6, so ICM sat at 1.43 V with 0.23 V left to M6, and the stability bench's ICMFB loop failed its check of negative feedback at 1 kHz there.

## Fix

R3 is split. VPS is the tap between R3 (the sizing's variable, 25 um) and R3B, and the replica MP4 sits below both, 36 um in all as before, so VCP and the ICMFB's operating point are those of the first circuit. The stability bench passes at every corner, with the ICMFB loop at 84.6 degrees or more in the whole sign-off run.
