# BRDY pulse when PD falls

In the first start-up bench BRDY went high for about 50 ns right after PD fell at tt, before the reference had any current.

## Cause

KICK was held low in power-down and rose slowly through the weak pull-up. The supply check compares a supply-driven current with a copy of the reference current, so with no reference current it reads the supply as good. For those 50 ns every input of the NOR was low.

## Fix

KICK is now preset high in power-down (MP11), and the start-up transistor is kept off there by MN11 in series. BRDY therefore waits for the sense device to pull KICK down. The current check is held low while KICK is high (MN13), so the swing of VBP during the start-up cannot make it read good early.
