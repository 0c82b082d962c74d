# Autozero margin lost in the summing-node switches

The stability bench gave an autozero phase margin of 49.9 degrees at ss_hot and 21.6 degrees
at ss_cold with S1 and S2 as transmission gates of a 1 um NMOS and a 2 um PMOS.

Cause: at mid-rail and 1.62 V neither device of such a gate is far above threshold. S1
measured 15 kohm at ss_hot and 313 kohm at ss_cold, and in the autozero loop it sits between
the OTA output and 7.5 pF, which adds a pole near the loop's crossover.

Fix: S1 and S2 are lvt gates of a 4 um NMOS and an 8 um PMOS (2.6 kohm at ss_cold). With them
the whole `signoff run signoff/stelric.toml` gives an autozero margin of 81.8 degrees at tt,
82.1 at ss_cold and 76.6 at ss_hot on the schematic. The stability bench's copies of S1 and
S2 have the same sizes as the switch block.
