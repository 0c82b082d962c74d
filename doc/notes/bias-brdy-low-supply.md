# BRDY high at low supply during the ramp

In benches/ramp.sp at tt, BRDY followed the supply between 0.3 and 0.7 V, so it rose at 0.3 V, long before the supply check could act.

## Cause

Below about 0.7 V the reference is off and every device is below threshold. KICK settles near 40% of the supply through its subthreshold pull-ups, and the other NOR inputs are near zero. The NOR used minimum devices. An nfet_01v8_lvt of 0.42/0.15 has a threshold of about 0.6 V in the kit, close to the 0.7 V of a pfet_01v8 of that length, so the pull-downs did not win.

## Fix

The NOR has pfet_01v8_hvt pull-ups of 1/0.5 against nfet_01v8_lvt pull-downs of 1/0.5. BRDY now stays below half the supply during the whole ramp at every corner.
