OTA core
========

ota_core is the amplifier of the charge amplifier. It contains a fully differential folded-cascode OTA (ota), a switched-capacitor common-mode feedback (cmfb) that sets the output common mode, and an input common-mode feedback (icmfb) that holds the summing-node common mode through the Cicm pair of the top level. The three blocks are xschem leaves typed out from analog/ota.tcl, analog/cmfb.tcl and analog/icmfb.tcl. netlist/ota_core.spice joins them by hand. The core is drawn (see Layout), so its schematic carries no wire-load estimates, and every bench that holds ota_core simulates its extracted netlist. Every device is a kit device of at most 100 um total width, because the kit's models have no bin above that.

Ports
-----

=====================  =========  =====================================================================
Port                   Direction  Function
=====================  =========  =====================================================================
VDD, VSS               supply     one supply, 1.62 to 1.98 V
INP, INN               in         summing nodes XP and XN, gates of the input pair
OUTP, OUTN             out        differential output, OUTP = +A (INP - INN)
ICM                    out        drives the bottom plates of the two 0.4 pF Cicm
VCM                    in         output common-mode reference, VDD / 2
VBN, VBP, VCN, VCP     in         unit bias lines from the bias block
VNS, VPS               in         booster references, the sinks' level above VSS and the fold nodes' below VDD
P1, P1B, P1E, P1EB     in         HOLD-gated PH1 and PH1E with complements
P2, P2B                in         HOLD-gated PH2 with complement
HOLD, HOLDB            in         high during power-down and wake-up
=====================  =========  =====================================================================

OTA
---

The input pair is nfet_01v8_lvt in weak inversion, on a tail of NMOS bias units. Its drains fold into PMOS source units, and PMOS cascodes carry the rest of the source current down to the outputs. NMOS cascodes and sinks close the output branches. All four sink units take CMC, so the common-mode loop steers the whole sink current. Every current is set by a count of units matched to the bias lines (5 uA each at tt).

Every cascode gate is driven by a booster of its own. The NMOS booster of each side is a pfet_01v8_lvt pair with an NMOS mirror load on half a PMOS unit. It compares the sink with VNS and drives the NMOS cascode's gate, so the sink is held at VNS (0.18 V at tt, 0.23 V at ss_hot) and the output resistance of the branch is the sink's times the cascode's gm·ro times the booster's gain. The PMOS booster is the mirror image, an nfet_01v8 pair with a PMOS mirror load on half an NMOS unit, which holds the fold node at VPS (0.14 V below VDD at tt, 0.19 V at ss_hot). VNS and VPS are drops of the unit current on resistors of the bias block, so they follow the overdrive of the units over the corners.

The boosters are there because plain cascodes cannot keep their gain at full scale. At ss_hot with dC = ±250 fF the outputs reach VCM ± 0.45 V, which leaves 0.35 V to each rail for a source and a cascode, and at 125 C each device needs four to five thermal voltages before its output resistance recovers. With boosters a cascode left 0.1 V still multiplies the source's output resistance by the booster gain. The boosters' inputs must sit a full VSD above the cascode gate they drive: the NMOS boosters use standard-threshold pfet_01v8 2/1, and the PMOS boosters standard-threshold nfet_01v8 4/2, whose thresholds exceed the cascode's own VGS. With lvt inputs the NMOS boosters were in triode at ff and 125 C (VSD 0.33 V against a VDS,sat of 0.47 V, a gain of 2.3). The PMOS booster inputs are four times wider than the first cut, because at 1 um the four of them made 45% of the output noise.

With the common-mode loop closed, the weaker output branch sets the differential gain (4 R1 R2 / (R1 + R2) for branch resistances R1 and R2), so every branch must hold its gain at full scale, and the sizing takes the full-scale gain with that loop closed.

=============  ==================  =========================  ====================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ====================================
MT             nfet_01v8_lvt       16 / 1, 4                  4 units, GP result
M1, M2         nfet_01v8_lvt       96 / 1, 24                 24 fingers, GP result
MP1, MP2       pfet_01v8_lvt       32 / 1, 4                  4 units, half the tail plus sink
MPC1, MPC2     pfet_01v8_lvt       40 / 1, 5                  5 fingers, GP result, own well
MNC1, MNC2     nfet_01v8_lvt       16 / 0.5, 4                4 fingers, GP result
MN1 to MN4     nfet_01v8_lvt       4 / 1, 1                   1 unit each, all on CMC
MBT1, MBT2     pfet_01v8_lvt       4 / 1, 1                   NMOS booster tail, half unit
MBA, MBB       pfet_01v8           2 / 1, 1                   NMOS booster pair, headroom
MBD, MBM       nfet_01v8_lvt       4 / 4, 1                   NMOS booster mirror, gain
MQT1, MQT2     nfet_01v8_lvt       2 / 1, 1                   PMOS booster tail, half unit
MQA, MQB       nfet_01v8           4 / 2, 1                   PMOS booster pair, noise and headroom
MQD, MQM       pfet_01v8_lvt       4 / 4, 1                   PMOS booster mirror, gain
=============  ==================  =========================  ====================================

The switched-capacitor CMFB sets the output mean at VCM + (CMC - VBN), so the mean is off by the CMC offset that the sinks need to balance the sources. The PMOS sources work 0.2 V from VDD at ss_hot, close to their VDS,sat, and deliver less than their bias diode, so in the full-scale bench of the whole sign-off run (extracted core) the output mean sits 24 to 28 mV below VCM at ss_hot, 18 to 23 mV below at ff_hot, 6 to 8 mV below at tt and 2 mV above at ss_cold, in PH1 and PH2. Steering all four sink units halves that offset against steering two (scratch operating points of an earlier sizing with an ideal common-mode servo).

CMFB
----

A sense capacitor of about 100 fF (MIM, 7 um by 7 um) joins each output to CMC, so CMC follows the output mean. A refresh capacitor of about 50 fF on each side is charged to VCM on its output plate and to VBN on its CMC plate while P1 is high, and is placed in parallel with the sense capacitor while P2 is high. The refresh moves charge until the sense capacitors hold VCM - VBN, so the output mean settles at VCM when CMC equals VBN. The load on each output is about 0.15 pF, inside the 0.2 pF budget, and the block draws no static current.

The switches on the output side work at mid-supply, where ordinary devices barely conduct at ss, 1.62 V and -40 C, so they are transmission gates of nfet_01v8_lvt (W = 0.42 um, L = 0.15 um) and pfet_01v8_lvt (W = 0.84 um, L = 0.35 um). The switches on the CMC side work near VBN and are single nfet_01v8 (W = 0.42 um, L = 0.15 um).

While HOLD is high, two transmission gates (W = 1 um and 2 um) hold the outputs at VCM and an nfet_01v8 holds CMC at VBN. P1 is high at the same time, so every capacitor of the CMFB starts the first period charged to the operating point.

ICMFB
-----

A 1 pF MIM capacitor connects TAIL to the inverting input (INV) of a two-stage Miller amplifier whose output is ICM. While P1E is high, a transmission gate shorts INV to ICM, so the capacitor stores TAIL minus the amplifier's trip point and the amplifier's offset is cancelled. When P1E falls the gate opens, and from then on a rise of TAIL lowers ICM. ICM pulls both summing nodes down through Cicm, and the input pair, acting as a source follower, brings TAIL back to its sampled value. The summing-node common mode therefore returns to its value at the fall of P1E. The non-inverting input is VCP, which lies near mid-supply at every corner, so ICM has room for the swing of about 0.6 V in either direction that the worst Cref mismatch needs.

The first stage is a pfet_01v8_lvt pair in weak inversion on one PMOS unit (5 uA) with a cascoded NMOS mirror, whose cascodes take VCN. The second stage is an nfet_01v8_lvt common source on three PMOS units (15 uA) with cascodes on VCP, so the block draws 20 uA. The loop from ICM through Cicm back to TAIL has an attenuation of about 0.055, so the amplifier's own crossover is kept near 13 MHz by a 0.4 pF Miller capacitor. In autozero the amplifier is in unity gain instead, so a second Miller capacitor of 2.6 pF is switched in parallel while P1E is high.

The autozero switch is a T of two lvt transmission gates, because ordinary devices do not conduct at mid-supply at ss_cold. The INV side (MZN, MZP) opens on P1E and carries half-size dummies on INV to cancel its charge injection. The ICM side (MYN, MYP) opens on P1, 50 ns later, and at the same edge MG, an nfet_01v8 of 0.5 um length, holds the T's middle node AZM at VCP, near ICM's autozero level, until the next PH1. ICM moves by up to 0.6 V in PH2, and across a single gate the drawn core coupled 1.4 fF of it into the floating INV, which moved the summing-node common mode by 1.3 mV. With the middle held, ICM couples only into AZM. The drawn core keeps AZM between VSS tracks, because 2.9 fF from AZM to the CMFB's refresh plate TOPP took the shift to -1.7 mV at ss_cold. Leakage into INV at 125 C makes TAIL drift in PH2, by 0.025 mV/us at ss_hot with the 1 pF sampling capacitor.

=============  ==================  =========================  ===================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ===================================
CS             cap_mim_m3_1        22.2 x 22.2                tail sample, 1 pF against drift
MZN, MYN       nfet_01v8_lvt       0.84 / 0.15, 1             autozero, INV and ICM sides of the T
MZP, MYP       pfet_01v8_lvt       0.84 / 0.35, 1             autozero, INV and ICM sides of the T
MG             nfet_01v8           0.42 / 0.5, 1              hold of the T's middle at VCP, long for sleep leakage
MDN, MDP       lvt                 0.42 / 0.15 and 0.35, 1    half-size dummies
MT             pfet_01v8_lvt       8 / 1, 1                   first stage, 1 unit
MA, MB         pfet_01v8_lvt       16 / 1, 2                  pair, weak inversion for headroom
M3, M4         nfet_01v8_lvt       4 / 2, 1                   mirror load
MC3, MC4       nfet_01v8_lvt       4 / 0.5, 1                 mirror cascode, unit
M5             nfet_01v8_lvt       24 / 2, 6                  second stage, 6 times M4
M6             pfet_01v8_lvt       24 / 1, 3                  second stage, 3 units
MC6            pfet_01v8_lvt       24 / 0.5, 3                load cascode, 3 units
CC             cap_mim_m3_1        14 x 14                    Miller, about 0.4 pF
CA1, CA2       cap_mim_m3_1        25.4 x 25.4 each           extra Miller in autozero, 2.6 pF
MSN, MSP       lvt                 0.42 / 0.15, 0.84 / 0.35   extra Miller in autozero
=============  ==================  =========================  ===================================

Sizing
------

The OTA is sized by statistical geometric programming (S. R. Chowdhury, S. Bhardwaj, J. Kitchen, Design Automation of CMOS Op-Amps Using Statistical Geometric Programming, sections II and III.A). ``make sizing`` runs the flow in sizing/ and writes the sizing summary, which lists every exponent and R\ :sup:`2`.

The sweep draws 240 log-uniform samples (fixed seed) of six variables: the input pair fingers, the tail units, the sink units per side, the finger counts of the PMOS and NMOS cascodes, and the length of R3 in the bias block, which sets the fold headroom VDD - VPS. The pair and the tail are even, so the pair fills a common-centroid quad and the tail splits between the halves. Each source carries half the tail plus the sink units. Every sample runs on copies of the xschem netlists of ota (counts as parameters) and bias (R3's length as a parameter), in three parallel ngspice processes of one thread each, at two corners. At tt each sample has two loops side by side, the PH2 loop with beta = 0.081 and 1.76 pF of effective load and the PH1 loop in unity gain into 7.5 pF through S1 as transistors of the switch block's sizes, with the CMFB held in one phase. At ss_hot a dc loop holds the outputs at ±0.452 V, full scale with Cf at cap_low, and the differential gain is taken there with the common-mode loop closed at every frequency by a servo on CMC, which is acceptable in this design tool and nowhere else. The bias lines come from the bias block's own schematic at both corners, so the ss_hot sweep carries the 1.68 times higher reference current of that corner. The sweep takes about three minutes.

For the DC gain at tt, the gain at full scale at ss_hot, the PH2 loop crossover, the phase margin in each phase, the PH2 output noise (10 kHz to 1 GHz), the input-referred noise per sample and the OTA power, a monomial in the six variables is fitted by least squares in log space on every sample that ran. The sizing summary gives R\ :sup:`2`, the RMS error and the largest error of each fit on a held-out quarter of the samples. The full-scale gain is the hardest to fit (R\ :sup:`2` 0.92, an RMS error of 49%), because it falls steeply once the fold headroom leaves the PMOS cascode in deep triode, and the phase margins have an R\ :sup:`2` under 0.5 over their narrow range. Saturation is a reported figure and not a filter: the boosted cascodes are meant to work below saturation at full scale, and the smallest vds - vdsat of the stacked devices there is -27 mV for the kept sizes.

The geometric program minimises power under the bounds below, as a linear program in the logarithms solved with scipy. Each bound is aimed inside by the held-out RMS error of its fit, and the whole-finger neighbours of the solution that the models put inside the bounds are simulated again at both corners in order of predicted power, so that the first that meets every bound in simulation is kept. The input-referred noise per sample adds, in power, the PH2 output noise and the PH1 noise frozen on the summing nodes, multiplied by (Csum + Cf) / Cf with the input pair's gate capacitance from the operating point. Its bound, 0.41 fF at tt, leaves the noise row 12% for the step to ss_hot and 5% to spare. The figures are from the check of the rounded sizes in the sizing summary.

==================================  ===========  =============  =============
Figure                              Bound        Predicted      Simulated
==================================  ===========  =============  =============
DC gain, tt                         >= 70 dB     88.5 dB        88.4 dB
Gain at full scale, ss_hot          >= 63 dB     70.6 dB        71.4 dB
PH2 loop crossover, tt              >= 1.0 MHz   1.71 MHz       1.57 MHz
PH2 phase margin, tt                >= 65 deg    86.0 deg       87.7 deg
PH1 phase margin, tt                >= 65 deg    74.9 deg       81.9 deg
Noise per sample, tt                <= 0.41 fF   0.399 fF       0.400 fF
OTA power, tt                       minimised    83.3 uW        83.0 uW
==================================  ===========  =============  =============

The kept sizes are 24 input fingers, 4 tail units, 2 sink units per side, 5 PMOS and 4 NMOS cascode fingers, and R3 = 25 um, a fold headroom of 0.19 V at ss_hot. The crossover bound is the settling budget (0.81 MHz) with margin. Three earlier results of the program were simulated in the benches and replaced: 8 input fingers with 11 PMOS cascode fingers before the NMOS boosters had standard-threshold inputs, then 24 input fingers with 4 PMOS cascode fingers under a bound on the PH2 output noise alone, which gave 0.506 fF at ss_hot in the noise bench because the larger pair raises the noise gain of the frozen PH1 noise. The bound on the noise per sample replaced it.

Loop stability
--------------

The stability bench holds two ota_core instances with the real bias cell, one in the PH2 state and one in the PH1 state, with kit MIM capacitors for Cf, Cref and Cicm, 2 pF sensor sides, 1.3 pF on each summing node and 1.1 pF on each output. Large inductors set the operating point that the switched circuits would leave and are open at every analysed frequency. The differential loops are broken at the OTA inputs and the ICMFB loop at ICM by Middlebrook's double injection, which keeps every load in place. The CMFB loop and the ICMFB autozero loop lie inside ota_core, so each loop gain is taken as -A B from shunt current injections at two nodes of the loop (the output mean and CMC, or ICM and INV), where A and B are the responses of each node to the other. The deck writes the readouts of each break, and the bench's post (benches/measure.py) combines them into loop gains and takes each crossover and margin. It gives no margin when a loop is not negative feedback at 1 kHz or a crossover is not found.

The figures below come from the whole ``signoff run signoff/stelric.toml`` at its four corners, with the extracted core, the bias block's schematic, and S1 and S2 as lvt transmission gates of a 4 um NMOS and an 8 um PMOS, the sizes of the switch block. Crossovers are at ss_hot.

=================  =============================================  =========  ======  =======  ======  ======
Figure             Loop                                           Crossover  tt      ss_cold  ss_hot  ff_hot
=================  =============================================  =========  ======  =======  ======  ======
pm_deg             differential, PH2                              1.73 MHz   87.0    86.9     86.7    86.9
pm_az_deg          differential, PH1 autozero through S1          6.36 MHz   78.6    76.9     74.6    77.0
pm_cm_deg          output common mode with the CMFB, PH2          8.29 MHz   85.4    84.2     85.2    85.9
pm_icm_deg         summing-node common mode with the ICMFB, PH2   0.74 MHz   85.3    85.9     85.1    84.6
pm_icm_az_deg      ICMFB amplifier in autozero, PH1               2.31 MHz   70.6    92.6     79.2    65.4
=================  =============================================  =========  ======  =======  ======  ======

The same bench was run once, outside sign-off, at four crossings that no corner holds (ss, -40 C, 1.62 V, resistors and capacitors low; ff, 125 C, 1.62 V, low; ff, -40 C, 1.98 V, high; ss, 125 C, 1.62 V, high). The lowest margins there were 72.9 degrees for the autozero loop (ss, -40 C, low) and 64.1 degrees for the ICMFB amplifier in autozero (ff, -40 C, high).

With the first switches, a 1 um NMOS and a 2 um PMOS, the same deck run outside sign-off with the kit's corner model files gave an autozero margin of 49.9 degrees at ss_hot and 21.6 degrees at ss_cold, and 51.3 degrees for the PH2 loop at ss_cold. Their resistance at VDD / 2 was 15 kOhm at ss_hot and 313 kOhm at ss_cold, and with the 6.2 pF of the summing node it put a pole inside the loop. The PH1 crossover cannot be lowered below 2.9 times the 0.81 MHz that PH2 settling needs, so the switches were widened rather than the OTA changed.

The CMC and ICMFB input nets are labelled in the top cell of the drawn core. On its extracted netlist, which is flat, the bench reaches them as xa.cmc, xa.xicmfb_inv and xb.xicmfb_inv, and the noise bench as xdut.xcore.cmc and xdut.xcore.xicmfb_inv.

Layout
------

layout/ota_core.tcl draws the core in Magic from the kit's own device generators (magic::gencell). It reads the devices, their sizes and their nets from the three block descriptions and netlist/ota_core.spice, and holds the placement plan itself: the rows, the pairs that are interleaved, and the fingers of each placed unit. It stops with an error when a device is left unplaced or a finger count does not divide into its units. The OTA's rows run from the input pair up. The pair M1 and M2 is a common-centroid ABBA of 4-finger units (six a device) with a dummy finger at each end, shorted to VSS. The sources, the cascodes and the boosters are interdigitated or mirrored pair by pair about the pair's axis, and each PMOS cascode unit has its own n-well tied to its source. The CMFB devices sit in mirrored pairs with the ICMFB's between them, and the capacitors lie in three rows, each symmetric about the axis. Every device has the kit's guard ring, and the whole core sits inside a substrate ring.

Each terminal rises on metal3 to a metal2 track in the channel above its row, and the tracks join through side columns. The summing nodes, the outputs, CMC, the ICMFB input and the middle of its autozero T run between VSS tracks and columns, because each femtofarad from a summing node to an output adds to Cf, and each from ICM or a clock into the floating ICMFB input moves the summing-node common mode (see the ICMFB). The first routing coupled CMC 8.4 fF to OUTN and 5.7 fF to OUTP, and that imbalance made the ICMFB's PH2 loop fail the stability bench's check of negative feedback at 1 kHz. The escapes right of the axis are therefore mirrored, and each net's column lies on the side of its tracks.

``make layout`` writes build/layout/ota_core.gds and the schematic it is compared with, the three leaves and netlist/ota_core.spice. doc/ota_core_layout.png is drawn from the GDS by layout/render.py (``make doc/ota_core_layout.png``).

================================================  ===========================
Figure (``signoff run signoff/ota_core.toml``)     Value
================================================  ===========================
DRC, the kit's KLayout deck and Magic's rules      no violation
LVS                                                match
Area                                               45,722 um\ :sup:`2` (174.7 um by 261.7 um)
Extracted wiring capacitance                       2,205 fF
INP or INN to OUTP or OUTN                         0 fF
CMC to OUTP, to OUTN                               6.26 fF, 6.48 fF
stability_core (pm_deg, four corners)              86.7 to 87.0 deg
================================================  ===========================

Magic also extracts the metal4 over metal3 of each MIM as wiring capacitance, about 10% of the capacitor (132 fF on CA, 46 fF on CS). The core's own stability bench, benches/core_stability.sp, holds the extracted core in the charge-transfer configuration with its feedback network and loads, and includes the bias block's schematic for the bias lines, because the bias block is not drawn. tests/faults/layout_pair_pins.patch is a deliberate slip of the layout script, in which the drain of one unit of every interleaved pair is wired to its partner's drain, and LVS fails on it.

Figures at tt
-------------

The whole ``signoff run signoff/stelric.toml`` gives, with the extracted core at tt, a conversion error of -0.53% at dC = +200 fF and at +250 fF, a settling error of 0.00001%, a summing-node common-mode shift of -0.22 mV at the sampling edge, an input-referred noise of 0.41 fF and an active power of 0.167 mW for the whole front end. Under its ten mismatch samples at tt the conversion error lies between -0.84% and -0.29%, and under ten samples at ss_hot between -1.01% and -0.49%.
