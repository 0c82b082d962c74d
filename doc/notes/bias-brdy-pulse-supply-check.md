# BRDY pulse 0.3 us after PD fell

In benches/startup.sp at ff_hot, BRDY rose for about 0.2 us at 0.3 us after PD fell, fell again, and rose for good at 1.8 us.

## Cause

In power-down the load gate DPAIR was left floating and leaked to about 0.17 V below VDD, and the internal nodes of the load stacks charged to VDD. When PD fell, the loads conducted weakly into SUPOK before the pair had any tail current. KICK had just fallen and the current condition was met, so every input of the NOR was low for that time.

## Fix

MP18 holds DPAIR at VDD in power-down, so the loads start fully off. MN22 holds SUPOK low while KICK is high, as MN13 does for the current condition. The startup bench now shows a single rise of BRDY at every corner and at the crossings. The supply flag takes 1.7 to 3.3 us after PD falls, because DPAIR is slewed by half the tail current.
