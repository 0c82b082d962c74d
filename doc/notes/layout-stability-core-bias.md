# stability_core is not judged while the bias block has no layout

`signoff run` on the ota_core configuration reports the row as `bias has no layout yet; met on the schematic`, although every run uses the extracted core.

## Cause

The core's stability bench takes VBN, VBP, VCN, VCP, VNS and VPS from the bias block, as the macro does. The bias block is listed as a cell with no layout, so the row holds a schematic, and signoff does not count it as met on extracted netlists.

## Fix

None yet. The row is listed as pending until the bias block is drawn, and the item stability_core/schematic records its values at the four corners.
