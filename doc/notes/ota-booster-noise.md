# Fold-node boosters added the noise of a second input pair

## Cause

The first PMOS boosters had nfet_01v8 inputs of 1 um by 2 um at 1.25 uA. The noise bench (signoff sim, schematic core) put the estimate at 0.54 fF at ss_hot against the 0.5 fF of the specification, and the device list of the .noise run gave the four booster inputs 45% of the output noise, as much as the input pair. The booster holds the fold node at VPS plus its own input noise, and the PMOS sources, which work 0.2 V from VDD with a low output resistance, turn that voltage into current at the fold node.

## Fix

The PMOS booster inputs are 4 um by 2 um, which doubles their gm at the same current and cuts their flicker noise by four. The estimate was then 0.45 fF at ss_hot, 0.39 fF at tt and 0.42 fF at ff_hot (signoff sim of the noise bench, schematic core, sizes of that day). The final figures, with the extracted core, are in the README. Wider inputs (8 um) gained only 0.01 fF and cost 3 dB of full-scale gain at ss_cold, because their lower VGS leaves the pair less headroom, and longer ones (8 um by 4 um) made the booster slower and the noise worse (0.52 fF).
