# No model for a 0.15 um lvt PMOS

The first standalone run of the switch block stopped at once with ngspice's
`could not find a valid modelname` on the PMOS half of S1.

Cause: the kit bins sky130_fd_pr__pfet_01v8_lvt from a channel length of 0.35 um. The
transmission gates had been drawn with the 0.15 um length of the NMOS.

Fix: every lvt PMOS of the switch block has a 0.35 um channel, with its width chosen for the
on-resistance at mid-rail.
