# Sleep current at ff_hot from the switch logic

The first whole sign-off run gave 3.47 uA in power-down at ff_hot against the 2 uA of the
specification. The current came from VDD (3.23 uA) and listing the drain currents put nearly
all of it in the switch block's gates: the NOR and NAND gates of the phase logic, their
drivers and the power-down delay, each with an off device across the full supply.

Cause: the gates used 0.15 um channels, whose off current at ff and 125 C is about 0.1 uA
for each um of width, and the block has some 30 um of off devices.

Fix: every logic device of the switch block has a 0.5 um channel. The phases move only
every few hundred ns, so the slower edges cost nothing. The transmission gates keep their
sizes, since in power-down none of them has a voltage across it. The sleep figure at ff_hot
became 0.96 uA (0.73 uA from VDD, 0.23 uA into VCM), from
`signoff sim signoff/stelric.toml sleep --corner ff_hot` on the schematic.
