# Layout script procedures that shadowed Magic's commands

The first run of layout/ota_core.tcl placed no device. Every generator call printed `wrong # args: should be "snap value"`.

## Cause

The script had a procedure named `snap` for rounding to the grid. The kit's generators call Magic's own `snap internal`, which then reached the script's procedure. The block descriptions have the same hazard, because they call `port`, and the script needs Magic's `port make` for the labels.

## Fix

The rounding procedure is named `grid`. The block descriptions are read in a child Tcl interpreter, which has its own `port`, `device`, `wire` and `note`, so nothing in Magic's interpreter is redefined.
