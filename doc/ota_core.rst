OTA core
========

ota_core is the amplifier of the charge amplifier. It contains a fully differential folded-cascode OTA (ota), a switched-capacitor common-mode feedback (cmfb) that sets the output common mode, and an input common-mode feedback (icmfb) that holds the summing-node common mode through the Cicm pair of the top level. The three blocks are xschem leaves typed out from analog/ota.tcl, analog/cmfb.tcl and analog/icmfb.tcl. netlist/ota_core.spice joins them by hand. The core is drawn (see Layout), so its schematic carries no wire-load estimates, and every bench that holds ota_core simulates its extracted netlist. Every device is a kit device. The sign-off reads the kit's continuous models, which take the 144 um sources (MP1, MP2 and the ICMFB's M6) as single instances.

Ports
-----

=====================  =========  =====================================================================
Port                   Direction  Function
=====================  =========  =====================================================================
VDD, VSS               supply     one supply, 1.62 to 1.98 V
INP, INN               in         summing nodes XP and XN, gates of the input pair
OUTP, OUTN             out        differential output, OUTP = +A (INP - INN)
ICM                    out        drives the bottom plates of the two Cicm (about 1.15 pF each)
VCM                    in         output common-mode reference, VDD / 2
VBN, VBP, VCN, VCP     in         unit bias lines from the bias block
VNS, VPS               in         booster references, the sinks' level above VSS and the fold nodes' below VDD
P1, P1B, P1E, P1EB     in         HOLD-gated PH1 and PH1E with complements
P2, P2B                in         HOLD-gated PH2 with complement
HOLD, HOLDB            in         high during power-down and wake-up
=====================  =========  =====================================================================

OTA
---

The input pair is nfet_01v8_lvt in weak inversion, on a tail of NMOS bias units. Its drains fold into PMOS source units, and PMOS cascodes carry the rest of the source current down to the outputs. NMOS cascodes and sinks close the output branches. The sink of each side is one unit on CMC, so the common-mode loop steers the whole sink current. Every current is set by a count of units matched to the bias lines (7.1 uA each at tt).

Every cascode gate is driven by a booster of its own. The NMOS booster of each side is a pfet_01v8_lvt pair with an NMOS mirror load on half a PMOS unit. It compares the sink with VNS and drives the NMOS cascode's gate, so the sink is held at VNS (0.18 V at tt, 0.20 V at ss_hot) and the output resistance of the branch is the sink's times the cascode's gm·ro times the booster's gain. The PMOS booster is the mirror image, an nfet_01v8 pair with a PMOS mirror load on half an NMOS unit, which holds the fold node at VPS (0.19 V below VDD at tt, 0.21 V at ss_hot). Each booster output carries a MIM capacitor to its cascode's rail, which sets its loop's crossover (see Booster loops). VNS and VPS are drops of the unit current on resistors of the bias block, so they follow the overdrive of the units over the corners (final values of ``signoff sim signoff/stelric.toml startup --samples 0``).

The boosters are there because plain cascodes cannot keep their gain at full scale. At ss_hot with dC = ±250 fF the outputs reach VCM ± 0.46 V, which leaves about 0.35 V to each rail for a source and a cascode, and at 125 C each device needs four to five thermal voltages before its output resistance recovers. The PMOS source unit is 48 um by 2 um, three times the W/L of the first cut, in the OTA, the ICMFB and the bias block alike, so its VDS,sat is low enough that the source stays in saturation with its cascode (see Headroom). The boosters' inputs must sit a full VSD above the cascode gate they drive: the NMOS boosters use standard-threshold pfet_01v8 2/1, and the PMOS boosters standard-threshold nfet_01v8 4/2, whose thresholds exceed the cascode's own VGS. With lvt inputs the NMOS boosters were in triode at ff and 125 C (VSD 0.33 V against a VDS,sat of 0.47 V, a gain of 2.3). The PMOS booster inputs are four times wider than the first cut, because at 1 um the four of them made 45% of the output noise.

With the common-mode loop closed, the weaker output branch sets the differential gain (4 R1 R2 / (R1 + R2) for branch resistances R1 and R2), so every branch must hold its gain at full scale, and the sizing takes the full-scale gain with that loop closed.

=============  ==================  =========================  ====================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ====================================
MT             nfet_01v8_lvt       16 / 1, 4                  4 units, GP result
M1, M2         nfet_01v8_lvt       96 / 1, 24                 24 fingers, GP result
MP1, MP2       pfet_01v8_lvt       144 / 2, 12                3 units, half the tail plus the sink
MPC1, MPC2     pfet_01v8_lvt       80 / 1, 10                 twice the GP width, own well
MNC1, MNC2     nfet_01v8_lvt       32 / 0.5, 8                twice the GP width
MN1, MN2       nfet_01v8_lvt       4 / 1, 1                   1 unit each, on CMC
MBT1, MBT2     pfet_01v8_lvt       24 / 2, 2                  NMOS booster tail, half unit
MBA, MBB       pfet_01v8           2 / 1, 1                   NMOS booster pair, headroom
MBD, MBM       nfet_01v8_lvt       4 / 4, 1                   NMOS booster mirror, gain
CB1, CB2       cap_mim_m3_1        10 x 10                    NMOS booster output, about 200 fF
MQT1, MQT2     nfet_01v8_lvt       2 / 1, 1                   PMOS booster tail, half unit
MQA, MQB       nfet_01v8           4 / 2, 1                   PMOS booster pair, noise and headroom
MQD, MQM       pfet_01v8_lvt       4 / 2, 1                   PMOS booster mirror, pole near 30 MHz
CQ1, CQ2       cap_mim_m3_1        14 x 14                    PMOS booster output, about 390 fF
=============  ==================  =========================  ====================================

The switched-capacitor CMFB sets the output mean at VCM + (CMC - VBN), so the mean is off by the CMC offset that the sinks need to balance the sources. In the positive full-scale runs (+250 fF) of the whole ``signoff run signoff/stelric.toml``, on the extracted core, the output mean at the sampling edge sits 45 mV below VDD / 2 at ss_cold, 18 mV below at tt, 12 mV below at ss_hot_high, within 1 mV at ss_hot and 4 mV above at ff_hot. At -250 fF it sits lower at every corner. Each output then swings ±0.46 V about its mean into the next stage's load at every corner.

Headroom
--------

Four devices are stacked between each output and its rail: the PMOS source and cascode above, the NMOS cascode and sink below. The boosters hold the fold node at VPS and the sink at VNS, so VDD - VPS is the source's VDS and VNS the sink's, and the cascodes take what the swing leaves. VNS and VPS are set by R2 and R3 of the bias block, so that at ss_hot and ±full scale, where the stack is shortest, the four margins are within a few millivolts of each other. The operating-point bench (benches/operating.py) runs the whole front end at dC = +250 fF and -250 fF, finds the stacked devices of the core by their nets in the netlist that it simulates, and reads VDS - VDS,sat of each 5 ns before the sampling edge. Its four rows hold each group at 30 mV or more.

=====================  ======  =======  ======  ===========  ======
Smallest margin (mV)   tt      ss_cold  ss_hot  ss_hot_high  ff_hot
=====================  ======  =======  ======  ===========  ======
PMOS sources           70.6    88.6     53.3    67.6         47.6
PMOS cascodes          269.0   293.8    52.0    189.5        223.8
NMOS cascodes          239.6   216.6    59.2    168.6        234.9
NMOS sinks             82.2    79.9     48.8    72.3         69.4
=====================  ======  =======  ======  ===========  ======

The figures are from ``signoff sim signoff/stelric.toml operating --samples 0`` at the five corners, extracted core. Ten fixed-seed mismatch samples at ss_hot (``--samples 10``) keep at least 33.9 mV at the sources, 34.6 mV at the PMOS cascodes, 38.9 mV at the NMOS cascodes and 34.6 mV at the sinks, and four project rows hold each at 30 mV in every sample. R3 is 0.5 um shorter than the nominal balance would set, because one sample left a PMOS cascode at 28.5 mV with R3 at 24.5 um (see the note on headroom under mismatch). The first cut had -10 to -28 mV at the sources at every corner, because the boosters held the fold node at a VPS drop below their VDS,sat, and the sources then turned the PMOS boosters' input noise into fold-node current (46% of the output noise at ss_hot).

Samples can be flagged valid from the lowest supply trip, about 1.54 V, where each half of the stack is 40 mV shorter. The same bench at 1.54 V and ff_hot (``--at vdd=1.54``) leaves 34.4 mV at the sources, 13.2 mV at the PMOS cascodes, 53.8 mV at the NMOS cascodes and 53.3 mV at the sinks, and the full-scale benches at that supply convert +250 fF 2.8% low and -250 fF 2.3% low in their first two valid samples. At ss_hot the supply detector holds the front end in power-down at 1.54 V, so no sample is converted there. The whole-front-end ramp judges the samples flagged valid below 1.62 V (see the sign-off configuration's row ramp_cases).

Booster loops
-------------

Each booster loop is broken at the cascode gate that it drives, on the extracted core with the charge-transfer loop closed. benches/stability.py moves the gates of the cascode fingers of the netlist to a net of their own, and the deck injects Middlebrook's series voltage and shunt current between that net and the booster's output, one run each. Each loop's dominant pole is its booster's output, and the loop must cross between the autozero loop's crossover (4.1 to 6.0 MHz) and the main loop's second pole (above 12 MHz). A capacitor at each booster output sets the crossover, 390 fF on the PMOS boosters and 200 fF on the NMOS boosters. The PMOS booster's mirror pole sat near 10 MHz with the first 4 um by 4 um mirror, so the mirror is 4 um by 2 um, which puts it near 30 MHz. The note on the PMOS booster loops gives the attempts.

A gain-boosted stage can settle with a slow doublet, a pole-zero pair that the booster loop leaves close together inside the main loop's bandwidth. One full-scale run (+250 fF) at ss_hot and one at ss_cold were read over the long last PH2, with the leakage droop fitted over its last 4 us and removed as the settling figure does. At ss_cold the residual falls from 92 ppm at 1 us to 0.6 ppm at 1.5 us and is below 0.05 ppm from 1.75 us to the sampling edge at 2.58 us. At ss_hot it is 0.03 ppm at 1 us, and then a slow tail of -1.8 to -2.3 ppm from 1.25 to 2 us that has decayed to -1.6 ppm at the sampling edge and -0.15 ppm at 6 us. That tail is 600 times below the 0.1% settling limit (``signoff sim signoff/stelric.toml fullscale_pos --samples 0``, extracted core).

Noise
-----

At ss_hot the device list of the noise bench's .noise runs (extracted core, with R3 at 24.5 um, before the mismatch rows), taken over the charge-transfer noise and the PH1 noise frozen on the summing nodes, gives the input pair 42.9% of the output noise power, the PMOS sources 21.8%, the sinks 17.7%, the PMOS boosters 9.4%, the switches 5.4%, the PMOS cascodes 1.5% and the NMOS boosters 0.7%. The boosters' share was 46% in the first cut. The estimate of the noise bench is 0.294 fF at tt, 0.246 fF at ss_cold, 0.334 fF at ss_hot, 0.357 fF at ss_hot_high and 0.342 fF at ff_hot (``signoff sim signoff/stelric.toml noise --samples 0``, extracted core).

CMFB
----

A sense capacitor of about 100 fF (MIM, 7 um by 7 um) joins each output to CMC, so CMC follows the output mean. A refresh capacitor of about 50 fF on each side is charged to VCM on its output plate and to VBN on its CMC plate while P1 is high, and is placed in parallel with the sense capacitor while P2 is high. The refresh moves charge until the sense capacitors hold VCM - VBN, so the output mean settles at VCM when CMC equals VBN. The load on each output is about 0.15 pF, inside the 0.2 pF budget, and the block draws no static current.

The switches on the output side work at mid-supply, where ordinary devices barely conduct at ss, 1.62 V and -40 C, so they are transmission gates of nfet_01v8_lvt (W = 0.42 um, L = 0.15 um) and pfet_01v8_lvt (W = 0.84 um, L = 0.35 um). The switches on the CMC side work near VBN and are single nfet_01v8 (W = 0.42 um, L = 0.15 um).

While HOLD is high, two transmission gates (W = 1 um and 2 um) hold the outputs at VCM and an nfet_01v8 holds CMC at VBN. P1 is high at the same time, so every capacitor of the CMFB starts the first period charged to the operating point.

ICMFB
-----

A 1 pF MIM capacitor connects TAIL to the inverting input (INV) of a two-stage Miller amplifier whose output is ICM. While P1E is high, a transmission gate shorts INV to ICM, so the capacitor stores TAIL minus the amplifier's trip point and the amplifier's offset is cancelled. When P1E falls the gate opens, and from then on a rise of TAIL lowers ICM. ICM pulls both summing nodes down through Cicm, and the input pair, acting as a source follower, brings TAIL back to its sampled value. The summing-node common mode therefore returns to its value at the fall of P1E. The non-inverting input is VCP, which lies near mid-supply at every corner, so ICM has room for the swing of about 0.6 V in either direction that the worst Cref mismatch needs.

The first stage is a pfet_01v8_lvt pair in weak inversion on one PMOS unit with a cascoded NMOS mirror, whose cascodes take VCN. The second stage is an nfet_01v8_lvt common source on three PMOS units with cascodes on VCP, so the block draws four units. The loop from ICM through Cicm back to TAIL attenuates by Cicm over the summing node's capacitance, so the amplifier's own crossover is kept near 13 MHz by a 0.4 pF Miller capacitor. In autozero the amplifier is in unity gain instead, so a second Miller capacitor of 2.6 pF is switched in parallel while P1E is high.

The autozero switch is a T of two lvt transmission gates, because ordinary devices do not conduct at mid-supply at ss_cold. The INV side (MZN, MZP) opens on P1E and carries half-size dummies on INV to cancel its charge injection. The ICM side (MYN, MYP) opens on P1, 50 ns later, and at the same edge MG, an nfet_01v8 of 0.5 um length, holds the T's middle node AZM at VCP, near ICM's autozero level, until the next PH1. ICM moves by up to 0.6 V in PH2, and across a single gate the drawn core coupled 1.4 fF of it into the floating INV, which moved the summing-node common mode by 1.3 mV. With the middle held, ICM couples only into AZM. The drawn core keeps AZM between VSS tracks, because 2.9 fF from AZM to the CMFB's refresh plate TOPP took the shift to -1.7 mV at ss_cold. Leakage into INV at 125 C makes TAIL drift in PH2, by 0.025 mV/us at ss_hot with the 1 pF sampling capacitor.

=============  ==================  =========================  ===================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ===================================
CS             cap_mim_m3_1        22.2 x 22.2                tail sample, 1 pF against drift
MZN, MYN       nfet_01v8_lvt       0.84 / 0.15, 1             autozero, INV and ICM sides of the T
MZP, MYP       pfet_01v8_lvt       0.84 / 0.35, 1             autozero, INV and ICM sides of the T
MG             nfet_01v8           0.42 / 0.5, 1              hold of the T's middle at VCP, long for sleep leakage
MDN, MDP       lvt                 0.42 / 0.15 and 0.35, 1    half-size dummies
MT             pfet_01v8_lvt       48 / 2, 4                  first stage, 1 unit
MA, MB         pfet_01v8_lvt       16 / 1, 2                  pair, weak inversion for headroom
M3, M4         nfet_01v8_lvt       4 / 2, 1                   mirror load
MC3, MC4       nfet_01v8_lvt       4 / 0.5, 1                 mirror cascode, unit
M5             nfet_01v8_lvt       24 / 2, 6                  second stage, 6 times M4
M6             pfet_01v8_lvt       144 / 2, 12                second stage, 3 units
MC6            pfet_01v8_lvt       24 / 0.5, 3                load cascode, 3 units
CC             cap_mim_m3_1        14 x 14                    Miller, about 0.4 pF
CA1, CA2       cap_mim_m3_1        25.4 x 25.4 each           extra Miller in autozero, 2.6 pF
MSN, MSP       lvt                 0.42 / 0.15, 0.84 / 0.35   extra Miller in autozero
=============  ==================  =========================  ===================================

Sizing
------

The OTA is sized by statistical geometric programming (S. R. Chowdhury, S. Bhardwaj, J. Kitchen, Design Automation of CMOS Op-Amps Using Statistical Geometric Programming, sections II and III.A). ``make sizing`` runs the flow in sizing/ (about 20 minutes on three cores) and writes the sizing summary, which lists every exponent, R\ :sup:`2`, bound and check.

The sweep draws 480 log-uniform samples (fixed seed) of six variables: the input pair fingers, the tail units, the sink units per side, the PMOS cascode fingers, and the lengths of R3 and R2 in the bias block, which set the fold and sink headroom. The PMOS source unit is shared with the bias block and every copy of VBP, so it is not a variable, and the NMOS cascode is held at its 8 fingers, because no fit gave it an exponent above 0.09 (section III.A leaves such variables out). Every sample runs on copies of the xschem netlists of ota and bias, with the wiring capacitance of the extracted core lumped onto the OTA's nets, at tt in the PH2 and PH1 loops and at ss_hot with the outputs held at full scale. Each booster loop is broken at the cascode gate it drives, and the saturation margins of the sources and sinks are read at full scale at ss_hot.

Noise is the specification's main figure and power sits far inside its budget, so the program minimises the input-referred noise per sample at tt under these bounds, each aimed inside by the held-out RMS error of its fit: OTA power at most 0.3 mW at tt, 70 dB at tt and 64 dB at full scale at ss_hot, a PH2 crossover of 1 MHz, 65 degrees in PH1 and PH2, 60 degrees in each booster loop, and 30 mV of saturation margin at the sources and sinks. The fits have held-out RMS errors of 0.1 to 8.2%, except the gain at full scale (21.8%), which falls steeply once the PMOS cascode is squeezed and whose bound is aimed inside by that error.

The program's rounded point (64 input fingers, 4 tail units, 1 sink unit, 6 PMOS cascode fingers, R3 = 30 um, R2 = 24.5 um) meets every bound in the sweep's simulation, with 0.277 fF. The drawn sizes (24, 4, 1, 10, 24.5 um and 26 um) meet them too, with 0.270 fF and twice the gain at full scale, and so does the best swept sample (0.270 fF). The difference is inside the noise fit's 3.2% error. The sweep's drawn point has R3 at 24.5 um; R3 was shortened to 24 um afterwards for the headroom under mismatch, and the sweep was not run again. Noise has a minimum inside the range of input fingers (0.2748, 0.2704, 0.2713 and 0.2760 fF at 12, 24, 40 and 64 fingers with the other drawn sizes), which a monomial cannot follow, so the drawn 24 fingers are kept. These figures are from the sweep's decks on the schematic with the lumped wiring loads, and the sign-off benches on the extracted core give the figures of the other sections.

Loop stability
--------------

The stability bench holds two ota_core instances with the real bias cell, one in the PH2 state and one in the PH1 state, with kit MIM capacitors for Cf, Cref and Cicm, 2 pF sensor sides, 1.3 pF on each summing node and 1.1 pF on each output. Large inductors set the operating point that the switched circuits would leave and are open at every analysed frequency. The differential loops are broken at the OTA inputs and the ICMFB loop at ICM by Middlebrook's double injection, which keeps every load in place. The CMFB loop and the ICMFB autozero loop lie inside ota_core, so each loop gain is taken as -A B from shunt current injections at two nodes of the loop (the output mean and CMC, or ICM and INV), where A and B are the responses of each node to the other. The deck writes the readouts of each break, and the bench's post (benches/measure.py) combines them into loop gains and takes each crossover and margin. It gives no margin when a loop is not negative feedback at 1 kHz or a crossover is not found.

The figures below come from ``signoff sim signoff/stelric.toml stability --samples 0`` at the five corners, with the extracted core, the bias block's schematic, and S1 and S2 as lvt transmission gates of a 4 um NMOS and an 8 um PMOS, the sizes of the switch block. Crossovers are at ss_hot.

==================  ============================================  =========  ====  =======  ======  ===========  ======
Figure              Loop                                          Crossover  tt    ss_cold  ss_hot  ss_hot_high  ff_hot
==================  ============================================  =========  ====  =======  ======  ===========  ======
pm_deg              differential, PH2                             1.63 MHz   84.6  83.3     84.9    84.6         84.9
pm_az_deg           differential, PH1 autozero through S1         6.01 MHz   69.1  61.9     67.7    71.0         70.0
pm_cm_deg           output common mode with the CMFB, PH2         4.15 MHz   85.5  83.9     85.4    84.9         86.0
pm_icm_deg          summing-node common mode with the ICMFB, PH2  2.37 MHz   75.3  75.0     74.2    74.6         74.8
pm_icm_az_deg       ICMFB amplifier in autozero, PH1              2.42 MHz   66.3  63.5     76.5    75.9         63.7
pm_pgaten_deg       PMOS booster, OUTN side                       6.74 MHz   64.8  64.5     66.4    68.8         66.8
pm_pgatep_deg       PMOS booster, OUTP side                       6.74 MHz   64.5  64.3     66.0    68.4         66.4
pm_ngaten_deg       NMOS booster, OUTN side                       7.31 MHz   77.0  78.1     76.7    78.1         76.1
pm_ngatep_deg       NMOS booster, OUTP side                       7.38 MHz   76.5  77.6     76.1    77.7         75.6
==================  ============================================  =========  ====  =======  ======  ===========  ======

pm_booster_deg is the lowest of the four booster margins. benches/stability.py drops the deck's own supply parameter, so each corner runs at its own supply; before that fix every corner ran at 1.8 V. The ICMFB loop has AC runs of its own, because on the extracted core a differential injection leaks into the tail, which that loop senses.

With the first switches, a 1 um NMOS and a 2 um PMOS, the same deck run outside sign-off with the kit's corner model files gave an autozero margin of 49.9 degrees at ss_hot and 21.6 degrees at ss_cold, and 51.3 degrees for the PH2 loop at ss_cold. Their resistance at VDD / 2 was 15 kOhm at ss_hot and 313 kOhm at ss_cold, and with the 6.2 pF of the summing node it put a pole inside the loop. The PH1 crossover cannot be lowered below 2.9 times the 0.81 MHz that PH2 settling needs, so the switches were widened rather than the OTA changed.

The CMC and ICMFB input nets are labelled in the top cell of the drawn core. On its extracted netlist, which is flat, the bench reaches them as xa.cmc, xa.xicmfb_inv and xb.xicmfb_inv, and the noise bench as xdut.xcore.cmc and xdut.xcore.xicmfb_inv.

Crossings
---------

``make crossings`` runs the conversion, full-scale, stability and start-up benches once, outside sign-off, at three crossings that no corner holds: ss, -40 C, 1.62 V with the resistors and capacitors low (ss_cold_low); ff, 125 C, 1.62 V, low (ff_hot_low); and ff, -40 C, 1.98 V, high (ff_cold_high). Each runs with the sensor's rest capacitance at 1.8, 2 and 2.2 pF, on the extracted core. The figures below are from that run, with R3 at 24.5 um (before it was shortened for the mismatch rows), and with the stability bench run again after its supply fix. The crossings were not run again with R3 at 24 um.

============================================  ===========  ==========  ============
Figure                                        ss_cold_low  ff_hot_low  ff_cold_high
============================================  ===========  ==========  ============
Conversion error, +200 fF                     -0.74%       -0.74%      -0.43%
Conversion error, +250 fF                     -0.74%       -1.50%      -0.43%
Conversion error, -250 fF                     -0.71%       -1.13%      -0.41%
Settling error, +250 fF                       0.0000%      0.155%      0.0000%
Droop over the long PH2, +250 fF              -0.002%      2.26%       0.001%
Summing-node shift, worst of the C0 runs      1.07 mV      0.28 mV     -0.30 mV
Lowest ICM, worst of the C0 runs              0.233 V      0.609 V     1.022 V
VDD less the highest ICM, worst               0.970 V      0.533 V     0.541 V
Phase margin, autozero                        59.1 deg     69.7 deg    69.3 deg
Phase margin, ICMFB amplifier in autozero     64.5 deg     67.6 deg    57.7 deg
Lowest booster loop margin                    62.1 deg     67.9 deg    62.8 deg
Reference start-up to 1%                      1.00 us      0.87 us     1.10 us
============================================  ===========  ==========  ============

Four figures miss their limits at the crossings, and they stand in the pending list: the autozero loop at ss_cold_low (59.1 degrees), the ICMFB amplifier in autozero at ff_cold_high (57.7 degrees), the summing-node shift at ss_cold_low with 2.2 pF (1.07 mV), and the full-scale settling at ff_hot_low (0.155%). At ff_hot_low the OTA's inner nodes (fold nodes, sinks, booster outputs, TAIL and ICM) hold still to 1 mV through the long PH2 while the output falls 22 mV, so charge leaves the feedback capacitors. The off switches at the summing nodes are the likely path, because at 1.62 V their gates are 0.2 V less far past their sources than at 1.98 V, where the droop is 45 times smaller. That path has not yet been isolated by a run. The settling figure there reads the curvature of that droop, which the straight-line fit does not remove.

Layout
------

layout/ota_core.tcl draws the core in Magic from the kit's own device generators (magic::gencell). It reads the devices, their sizes and their nets from the three block descriptions and netlist/ota_core.spice, and holds the placement plan itself: the rows, the pairs that are interleaved, and the fingers of each placed unit. It stops with an error when a device is left unplaced or a finger count does not divide into its units. The OTA's rows run from the input pair up. The pair M1 and M2 is a common-centroid ABBA of 4-finger units (six a device) with a dummy finger at each end, shorted to VSS. The sources, the cascodes and the boosters are interdigitated or mirrored pair by pair about the pair's axis, and each PMOS cascode unit has its own n-well tied to its source. The four booster capacitors lie in a row of their own above the OTA's rows, mirrored about the axis, and the four booster outputs are labelled in the top cell, so the stability bench finds them by name on the extracted netlist. The CMFB devices sit in mirrored pairs with the ICMFB's between them, and the capacitors lie in three rows, each symmetric about the axis. Every device has the kit's guard ring, and the whole core sits inside a substrate ring.

Each terminal rises on metal3 to a metal2 track in the channel above its row, and the tracks join through side columns. The summing nodes, the outputs, CMC, the ICMFB input and the middle of its autozero T run between VSS tracks and columns, because each femtofarad from a summing node to an output adds to Cf, and each from ICM or a clock into the floating ICMFB input moves the summing-node common mode (see the ICMFB). The first routing coupled CMC 8.4 fF to OUTN and 5.7 fF to OUTP, and that imbalance made the ICMFB's PH2 loop fail the stability bench's check of negative feedback at 1 kHz. The escapes right of the axis are therefore mirrored, and each net's column lies on the side of its tracks.

``make layout`` writes build/layout/ota_core.gds and the schematic it is compared with, the three leaves and netlist/ota_core.spice. doc/ota_core_layout.png is drawn from the GDS by layout/render.py (``make doc/ota_core_layout.png``).

================================================  ===========================
Figure (``signoff run signoff/ota_core.toml``)     Value
================================================  ===========================
DRC, the kit's KLayout deck and Magic's rules      no violation
LVS                                                match
Area                                               79,321 um\ :sup:`2` (271.4 um by 292.2 um)
Extracted wiring capacitance                       3,327 fF
INP or INN to OUTP or OUTN                         0 fF
CMC to OUTP, to OUTN                               6.26 fF, 6.48 fF
stability_core (pm_deg, five corners)              83.3 to 84.9 deg
================================================  ===========================

Magic also extracts the metal4 over metal3 of each MIM as wiring capacitance, about 10% of the capacitor (132 fF on CA, 46 fF on CS). The core's own stability bench, benches/core_stability.sp, holds the extracted core in the charge-transfer configuration with its feedback network and loads, and includes the bias block's schematic for the bias lines, because the bias block is not drawn. tests/faults/layout_pair_pins.patch is a deliberate slip of the layout script, in which the drain of one unit of every interleaved pair is wired to its partner's drain, and LVS fails on it.

Figures at tt
-------------

The whole ``signoff run signoff/stelric.toml`` gives, with the extracted core at tt, a conversion error of -0.53% at dC = +200 fF and at +250 fF, a settling error of 0.000000005%, a summing-node common-mode shift of 0.01 mV at the sampling edge, an input-referred noise of 0.29 fF and an active power of 0.19 mW for the whole front end. Under its ten mismatch samples at tt the conversion error lies between -0.67% and -0.26%, and under ten samples at ss_hot between -0.80% and -0.42%.
