# Switch in the reference loop

To stack the leakage of MP2 in power-down, an NMOS switch driven by PDB was placed between the drain of MP2 and VBN. In benches/ramp.sp at tt, BRDY then rose at 0.98 V, and at three corners it ended low.

## Cause

During the ramp the switch has a gate drive of only VDD - VBN. Below about 1.2 V it starved MN1, so VBN stayed low while VBP was already pulled down. The current check compares copies of both, and it read the current as good while it was a few percent of its final value. The supply check is built to pass when the reference current is small, so both conditions of BRDY were met.

## Fix

The switch was removed. No switch sits in the reference loop, and the 28 nA that MP2 leaks at ff, 125 C and 1.98 V in power-down is accepted. The switch of the VCN branch (MN3) is an lvt device, because an ordinary nfet_01v8 could not pass VCN at ss, -40 C and 1.62 V and the unit drain under VCN fell to 0.11 V.
