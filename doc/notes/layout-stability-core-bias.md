# stability_core was not judged while the bias block has no layout

`signoff run` on the ota_core configuration reported the row as `bias has no layout yet; met on the schematic`, although every run used the extracted core.

## Cause

The core's stability bench takes VBN, VBP, VCN, VCP, VNS and VPS from the bias block, as the macro does. With the bias block listed as a cell with no layout, the row held a schematic, and signoff did not count it as met on extracted netlists.

## Fix

The core's configuration lists ota_core alone, and its stability bench includes the bias block's schematic (build/xschem/bias.spice) as a fixture of the bench, the way it includes its sensor, switches and loads. The row is then judged on the extracted core, and signoff notes the bench's kit devices that are in no layout.
