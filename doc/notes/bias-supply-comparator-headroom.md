# Supply flag high between 1.1 and 1.25 V at ss_cold

One of ten mismatch samples of benches/ramp.sp at ss_cold raised BRDY at 1.22 V. The nominal run rose at 1.55 V.

## Cause

At -40 C and ss the four-deep stacks of pfet_01v8_lvt loads need about 0.95 V. From 1.1 to 1.25 V the reference and the comparator tail already ran, but the loads could not carry the tail current, and the pair pulled both of its drains down to the tail. The output was then on the MN18 side of the pair and read low, which the next inverter took as a good supply. With the reference already running, the current condition was met too.

## Fix

The mirror was turned round, so that the output is the drain of MN17, the device on the single pnp. A pair without bias, or loads without headroom, now leave SUPOK low, which reads as a bad supply.
