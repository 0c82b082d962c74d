# ICMFB oscillating in autozero

## Cause

In a conversion run at ss_hot the summing-node common mode jumped by 75 mV at the start of PH2 and stayed there, so the ICMFB did nothing. Its amplifier oscillated while P1E was high, with ICM swinging between 0.5 V and 1.2 V, and at the fall of P1E the sampling capacitor kept an arbitrary voltage that drove ICM to a rail for the whole of PH2. In autozero the amplifier is in unity gain, without the attenuation of about 0.055 that the Cicm pair gives the PH2 loop, and the resistance of the autozero switch with the 0.6 pF of the amplifier input adds a pole near 9 MHz. The loop gain from the amplifier input to ICM and back, taken as -A B from shunt current injections at those two nodes, crossed over at 8.4 MHz with 11 degrees of margin at tt and 2 degrees at ss_hot. At ss_cold the autozero switch, made of nfet_01v8 and pfet_01v8 at mid-supply, did not conduct at all.

## Fix

A second Miller capacitor of 2.6 pF is switched in parallel with the 0.4 pF one while P1E is high, which slows the amplifier to a crossover of about 1.3 MHz in autozero and leaves the PH2 loop as fast as before. The switches that work at mid-supply in the ICMFB and the CMFB are nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um). Their gates swing beyond both sides of the switched nodes, so an open switch leaks about 10 pA at ff and 125 C. The stability bench prints the autozero margin as pm_icm_az_deg, which is 70 degrees at tt, and in the same deck with the corner models 98 (ss_cold), 83 (ss_hot) and 64 (ff_hot) degrees. The conversion deck at ss_hot, run with the corner models outside sign-off, then keeps the summing-node common mode within 0.2 mV.
