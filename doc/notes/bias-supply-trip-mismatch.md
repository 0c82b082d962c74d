# Supply trip spread under mismatch

In ten fixed-seed mismatch samples of benches/ramp.sp at ss_hot, BRDY rose between 1.415 and 1.581 V in eight samples and never in two. The mean of the eight was 1.511 V and the standard deviation 64 mV.

## Cause

The threshold was two weak-inversion diodes plus the drop of an eighth of the reference current on R5. That current came from MP16, a 1 um by 1 um pfet_01v8_lvt, whose threshold alone spreads by 11 mV (one sigma), or about 15% in current. The reference current itself spreads by about 6% between samples, and the drop on R5 was 0.6 V at ss_hot, so even a well-matched copy would have left about 35 mV. Lengthening MP16 to 8/8 did not help either, because the long copy carried a third of the current and moved the trip to 1.16 V at tt.

## Fix

The detector no longer uses the reference current for its threshold. Two pnp_05v5 branches on a divider of the supply compare Vbe with Vbe plus a PTAT drop, as in a bandgap, and the comparator only needs the reference for its tail. The mismatch now enters in the comparator pair (256 um² each), in four-deep stacks of long loads, and in the resistors. With 24 units against one, the comparator input moves by 1 mV for 11 mV of supply. The ten samples now give a standard deviation of 6.8 to 8.0 mV at the four corners.
