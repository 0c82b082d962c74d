# Power-down current of the bias block

The first version drew 490 nA in power-down at ff, 125 C and 1.98 V, against a few tens of nA allowed for the block.

## Cause

Listing the drain currents showed three groups. The PD inverter and the other logic used 0.15 um channels, and the off device of the PD inverter alone leaked 145 nA with the full supply across it. The switch at the top of the supply-check stack leaked into the stack, which raised the diode node and made the wide mirror conduct. The lvt PMOS copies of the reference (MP3 and the comparator loads) leaked 20 to 50 nA each into nodes clamped to VSS.

## Fix

Every logic device has a 0.5 um channel and the stack switch has a 1 um channel. The diode node is clamped to VSS in power-down. Each PMOS copy that feeds a clamped node has a series switch that is off in power-down, so two off devices are stacked. The block now draws 32 nA at that corner in a 20 us transient with PD high, with the load inverter on BRDY included. Of that, 28 nA flows in MP2, which cannot have a switch (see Switch in the reference loop).
