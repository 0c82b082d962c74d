# PMOS cascode margin under mismatch at ss_hot

## Cause

The four headroom rows held each stacked device at 30 mV or more at every corner, but only without mismatch. Ten fixed-seed mismatch samples of the operating-point bench at ss_hot, the corner with the least margin, left one PMOS cascode at 28.5 mV (sample 2), with 37.6 to 70.2 mV at the sources, 40.1 to 85.9 mV at the NMOS cascodes and 34.0 to 56.9 mV at the sinks. The boosters' offsets move the fold nodes and the sinks from VPS and VNS, and the CMFB's offset moves the output mean, so the split of the stack that is balanced at the nominal point is not balanced in every sample.

## Fix

R3 of the bias block is 24 um in place of 24.5 um, and R3B 12 um in place of 11.5 um, so the string keeps its 36 um and VCP its level. VPS moves about 4 mV towards VDD, which gives that margin from the sources to the PMOS cascodes. The ten samples at ss_hot then give at least 33.9 mV at the sources, 34.6 mV at the PMOS cascodes, 38.9 mV at the NMOS cascodes and 34.6 mV at the sinks (`signoff sim signoff/stelric.toml operating --corner ss_hot --samples 10`, extracted core). Project rows headroom_source_mismatch, headroom_pmos_cascode_mismatch, headroom_nmos_cascode_mismatch and headroom_sink_mismatch hold each at 30 mV in every sample. Without mismatch the least margins over the five corners are 47.6 mV at the sources (ff_hot), 52.0 mV at the PMOS cascodes, 59.2 mV at the NMOS cascodes and 48.8 mV at the sinks (ss_hot).
