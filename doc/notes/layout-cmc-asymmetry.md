# Asymmetric coupling at the CMFB broke the ICMFB loop on the extracted core

With the first routing, benches/stability.sp on the extracted core stopped with `the loop is not negative feedback at 1000 Hz` at tt and ss_hot. The ICMFB loop in PH2 read -3.7 flat up to 10 kHz, while the schematic gave about +66. The differential loop and the core's own stability bench were not affected.

## Cause

All coupling capacitors were needed to show it, and no single net explained it. The extraction showed 8.4 fF from CMC to OUTN against 5.7 fF to OUTP, 12 fF from OUTN to the CMFB's TOPN and 11 fF from OUTN to the ICMFB's SLOW, with 0.2 to 1 fF on the mirrored nets. Every net had its side column on the left, so the tracks of the nets on the right half ran across the whole row and lay along other tracks for about 100 um. Adjacent tracks couple about 0.1 fF per um. In the schematic bench, 3 fF added from CMC to OUTN alone gives the same failure, so the low-frequency gain of that loop rests on the CMFB sensing both outputs equally.

## Fix

The escapes of every device right of the axis are mirrored, so each pair is drawn as mirror images. A net's side column lies on the side of its tracks, so the mirrored nets have mirrored tracks. INP, INN, OUTP, CMC, OUTN and the ICMFB input have VSS tracks on both sides in every channel, in that order so that CMC has OUTP and OUTN at equal distance, and VSS columns on both sides. CMC now couples 6.26 fF to OUTP and 6.48 fF to OUTN, and the whole stability bench, with its probes written for the flat netlist, passes at all four corners on the extracted core.
