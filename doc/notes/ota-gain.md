# OTA gain below 70 dB with the 0.2 V source bias

## Cause

The first cut of the folded-cascode OTA gave a DC gain of 50 dB at the typical corner against the 70 dB of the budget. The output resistance on the PMOS side was the limit. VCP places the drain of each PMOS source unit 0.2 V below VDD, and the unit (pfet_01v8_lvt W = 8 um, L = 1 um at 5 uA) has a VDS,sat of 0.15 V there, so it works at the edge of saturation. Its output conductance at 0.2 V is about 1 /V times its current, five times the value at 0.4 V. The L = 0.5 um cascode (gm / gds about 20) could not make up for it. Every stacked device is bound by the headroom budget, and the unit is fixed by the bias lines, so the source cannot be given more drain voltage or a lower overdrive inside the OTA.

## Fix

Four changes recovered about 13 dB:

- The PMOS cascodes are L = 2 um and run at a low current density, so they have a gm / gds near 100 and a VSG low enough to leave the sources about 0.27 V.
- Each PMOS cascode sits in its own n-well tied to its source, which removes its body effect and gives the source another 50 mV.
- The input pair is L = 1 um, which halves its share of the conductance at the folding node.
- The sizing sweep showed that the gain rises with the tail current and falls with the sink current, so the geometric program keeps the sinks at their minimum of two units per side.

No sample of the sweep exceeds 66.5 dB, so the geometric program bounds the gain at 63 dB, and the OTA has 63.8 dB at the typical corner (the check of the rounded sizes in the sizing summary). The finite-gain error is then about 0.8% instead of the budgeted 0.4%. A 70 dB OTA needs a PMOS unit in weak inversion (for example W = 32 um, L = 1 um at 5 uA, with a VDS,sat near 0.1 V), which belongs to the bias block, or gain-boosted PMOS cascodes.
