OTA core
========

ota_core is the amplifier of the charge amplifier. It contains a fully differential folded-cascode OTA (ota), a switched-capacitor common-mode feedback (cmfb) that sets the output common mode, and an input common-mode feedback (icmfb) that holds the summing-node common mode through the Cicm pair of the top level. The three blocks are xschem leaves typed out from analog/ota.tcl, analog/cmfb.tcl and analog/icmfb.tcl. netlist/ota_core.spice joins them by hand and carries the wire loads of the nets between them (TAIL 10 fF, CMC 8 fF). Every device is a kit device of at most 100 um total width, because the kit's models have no bin above that.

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
P1, P1B, P1E, P1EB     in         HOLD-gated PH1 and PH1E with complements
P2, P2B                in         HOLD-gated PH2 with complement
HOLD, HOLDB            in         high during power-down and wake-up
=====================  =========  =====================================================================

OTA
---

The input pair is nfet_01v8_lvt in weak inversion, on a tail of NMOS bias units. Its drains fold into PMOS source units, and PMOS cascodes carry the rest of the source current down to the outputs. NMOS cascodes and sinks close the output branches. One sink unit per side takes VBN and one takes CMC, so the common-mode loop acts on half of the sink current. Every current is set by a count of units matched to the bias lines (5 uA each), and the OTA draws 44 uA at the typical corner, a little under the 50 uA of its ten source units because the sources work close to saturation. The PMOS cascodes sit in their own n-wells tied to their sources, which gives the PMOS sources about 50 mV more drain voltage and the OTA about 1.5 dB more gain.

=============  ==================  =========================  ================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ================================
MT             nfet_01v8_lvt       24 / 1, 6                  6 units, GP result
M1, M2         nfet_01v8_lvt       96 / 1, 24                 24 fingers, GP result
MP1, MP2       pfet_01v8_lvt       40 / 1, 5                  5 units, half the tail plus sink
MPC1, MPC2     pfet_01v8_lvt       80 / 2, 10                 10 fingers, GP result, own well
MNC1, MNC2     nfet_01v8_lvt       48 / 0.5, 12               12 fingers, GP result
MN1, MN2       nfet_01v8_lvt       4 / 1, 1                   1 unit on VBN, GP result
MN3, MN4       nfet_01v8_lvt       4 / 1, 1                   1 unit on CMC, GP result
=============  ==================  =========================  ================================

CMFB
----

A sense capacitor of about 100 fF (MIM, 7 um by 7 um) joins each output to CMC, so CMC follows the output mean. A refresh capacitor of about 50 fF on each side is charged to VCM on its output plate and to VBN on its CMC plate while P1 is high, and is placed in parallel with the sense capacitor while P2 is high. The refresh moves charge until the sense capacitors hold VCM - VBN, so the output mean settles at VCM when CMC equals VBN. The load on each output is about 0.15 pF, inside the 0.2 pF budget, and the block draws no static current.

The switches on the output side work at mid-supply, where ordinary devices barely conduct at ss, 1.62 V and -40 C, so they are transmission gates of nfet_01v8_lvt (W = 0.42 um, L = 0.15 um) and pfet_01v8_lvt (W = 0.84 um, L = 0.35 um). The switches on the CMC side work near VBN and are single nfet_01v8 (W = 0.42 um, L = 0.15 um).

While HOLD is high, two transmission gates (W = 1 um and 2 um) hold the outputs at VCM and an nfet_01v8 holds CMC at VBN. P1 is high at the same time, so every capacitor of the CMFB starts the first period charged to the operating point.

ICMFB
-----

A 1 pF MIM capacitor connects TAIL to the inverting input (INV) of a two-stage Miller amplifier whose output is ICM. While P1E is high, a transmission gate shorts INV to ICM, so the capacitor stores TAIL minus the amplifier's trip point and the amplifier's offset is cancelled. When P1E falls the gate opens, and from then on a rise of TAIL lowers ICM. ICM pulls both summing nodes down through Cicm, and the input pair, acting as a source follower, brings TAIL back to its sampled value. The summing-node common mode therefore returns to its value at the fall of P1E. The non-inverting input is VCP, which lies near mid-supply at every corner, so ICM has room for the swing of about 0.6 V in either direction that the worst Cref mismatch needs.

The first stage is a pfet_01v8_lvt pair in weak inversion on one PMOS unit (5 uA) with a cascoded NMOS mirror, whose cascodes take VCN. The second stage is an nfet_01v8_lvt common source on three PMOS units (15 uA) with cascodes on VCP, so the block draws 20 uA. The loop from ICM through Cicm back to TAIL has an attenuation of about 0.055, so the amplifier's own crossover is kept near 13 MHz by a 0.4 pF Miller capacitor. In autozero the amplifier is in unity gain instead, so a second Miller capacitor of 2.6 pF is switched in parallel while P1E is high.

The autozero gate is made of lvt devices, because ordinary devices do not conduct at mid-supply at ss_cold, and it carries half-size dummies on INV to cancel its charge injection. Leakage into INV at 125 C makes TAIL drift in PH2, by 0.025 mV/us at ss_hot with the 1 pF sampling capacitor.

=============  ==================  =========================  ===================================
Device         Kit device          Size (W / L in um, nf)     Reason
=============  ==================  =========================  ===================================
CS             cap_mim_m3_1        22.2 x 22.2                tail sample, 1 pF against drift
MZN            nfet_01v8_lvt       0.84 / 0.15, 1             autozero
MZP            pfet_01v8_lvt       0.84 / 0.35, 1             autozero
MDN, MDP       lvt                 0.42 / 0.15 and 0.35, 1    half-size dummies
MT             pfet_01v8_lvt       8 / 1, 1                   first stage, 1 unit
MA, MB         pfet_01v8_lvt       16 / 1, 2                  pair, weak inversion for headroom
M3, M4         nfet_01v8_lvt       4 / 2, 1                   mirror load
MC3, MC4       nfet_01v8_lvt       4 / 0.5, 1                 mirror cascode, unit
M5             nfet_01v8_lvt       24 / 2, 6                  second stage, 6 times M4
M6             pfet_01v8_lvt       24 / 1, 3                  second stage, 3 units
MC6            pfet_01v8_lvt       24 / 0.5, 3                load cascode, 3 units
CC             cap_mim_m3_1        14 x 14                    Miller, about 0.4 pF
CA             cap_mim_m3_1        36 x 36                    extra Miller in autozero, 2.6 pF
MSN, MSP       lvt                 0.42 / 0.15, 0.84 / 0.35   extra Miller in autozero
=============  ==================  =========================  ===================================

Sizing
------

The OTA is sized by statistical geometric programming (S. R. Chowdhury, S. Bhardwaj, J. Kitchen, Design Automation of CMOS Op-Amps Using Statistical Geometric Programming, sections II and III.A). ``make sizing`` runs the flow in sizing/ and writes the sizing summary, which lists every exponent and R\ :sup:`2`.

The sweep draws 240 log-uniform samples (fixed seed) of five variables: the input pair fingers, the tail units, the sink units per side, and the finger counts of the PMOS and NMOS cascodes. Each source carries half the tail plus the sink units. Every sample runs on a copy of the xschem netlist of ota with these counts as parameters, with the CMFB cell held in one phase, in three parallel ngspice processes of one thread each. Each sample has two loops side by side. The PH2 loop has beta = 0.081 and 1.76 pF of effective load, and the PH1 loop is in unity gain into 7.5 pF through S1 as transistors of the sizes in the switch block. The bias lines come from ideal sources of the nominal unit bias, which is acceptable in this design tool and nowhere else. The sweep takes about three minutes.

For DC gain, PH2 loop crossover, phase margin in each phase, PH2 output noise (10 kHz to 1 GHz) and OTA power, a monomial in the five variables is fitted by least squares in log space on the samples whose devices are all in saturation. R\ :sup:`2` on a held-out quarter of the samples is between 0.87 (PH1 phase margin) and 0.99. The geometric program minimises power under the bounds below, as a linear program in the logarithms solved with scipy, aiming 3% inside each bound. The whole-finger neighbours of the solution that the models put inside the bounds are simulated again in order of predicted power, and the first that meets every bound in simulation is kept. The cheapest neighbour, with four tail units, missed the gain bound (1351 against 1413) and the noise bound in simulation, so the second, with six, was kept.

=========================  ===========  =============  =============
Figure (tt, 1.8 V)         Bound        Predicted      Simulated
=========================  ===========  =============  =============
DC gain                    >= 63 dB     64.0 dB        63.8 dB
PH2 loop crossover         >= 1.0 MHz   1.88 MHz       1.82 MHz
PH2 phase margin           >= 65 deg    87.5 deg       87.6 deg
PH1 phase margin           >= 65 deg    80.4 deg       80.6 deg
PH2 output noise           <= 0.42 mV   0.384 mV       0.388 mV
OTA power                  minimised    81 uW          80 uW
=========================  ===========  =============  =============

The crossover bound is the settling budget (0.81 MHz) with margin. The noise bound keeps the PH2 share of the noise row below 0.13 fF. The gain bound is below the 70 dB of the budget, because with the PMOS source units 0.2 V from VDD no sample of the sweep exceeds 66.5 dB. The finite-gain error is about 0.8% instead of 0.4%.

Loop stability
--------------

The stability bench holds two ota_core instances with the real bias cell, one in the PH2 state and one in the PH1 state, with kit MIM capacitors for Cf, Cref and Cicm, 2 pF sensor sides, 1.3 pF on each summing node and 1.1 pF on each output. Large inductors set the operating point that the switched circuits would leave and are open at every analysed frequency. The differential loops are broken at the OTA inputs and the ICMFB loop at ICM by Middlebrook's double injection, which keeps every load in place. The CMFB loop and the ICMFB autozero loop lie inside ota_core, so each loop gain is taken as -A B from shunt current injections at two nodes of the loop (the output mean and CMC, or ICM and INV), where A and B are the responses of each node to the other. The deck writes the readouts of each break, and the bench's post (benches/measure.py) combines them into loop gains and takes each crossover and margin. It gives no margin when a loop is not negative feedback at 1 kHz or a crossover is not found.

The figures below are schematic figures from the whole ``signoff run signoff/stelric.toml`` at its four corners, with S1 and S2 as lvt transmission gates of a 4 um NMOS and an 8 um PMOS, the sizes of the switch block. Crossovers are at tt.

=================  =============================================  =========  ======  =======  ======  ======
Figure             Loop                                           Crossover  tt      ss_cold  ss_hot  ff_hot
=================  =============================================  =========  ======  =======  ======  ======
pm_deg             differential, PH2                              1.78 MHz   88.2    89.1     87.1    87.0
pm_az_deg          differential, PH1 autozero through S1          5.37 MHz   81.8    82.1     76.6    78.4
pm_cm_deg          output common mode with the CMFB, PH2          5.61 MHz   85.2    85.2     85.9    85.6
pm_icm_deg         summing-node common mode with the ICMFB, PH2   0.73 MHz   88.1    88.2     88.0    87.9
pm_icm_az_deg      ICMFB amplifier in autozero, PH1               1.34 MHz   70.1    98.3     82.8    63.5
=================  =============================================  =========  ======  =======  ======  ======

With the first switches, a 1 um NMOS and a 2 um PMOS, the same deck run outside sign-off with the kit's corner model files gave an autozero margin of 49.9 degrees at ss_hot and 21.6 degrees at ss_cold, and 51.3 degrees for the PH2 loop at ss_cold. Their resistance at VDD / 2 was 15 kOhm at ss_hot and 313 kOhm at ss_cold, and with the 6.2 pF of the summing node it put a pole inside the loop. The PH1 crossover cannot be lowered below 2.9 times the 0.81 MHz that PH2 settling needs, so the switches were widened rather than the OTA changed.

The CMC and ICMFB input nets are reached by the bench as xa.cmc, xa.xicmfb.inv and xb.xicmfb.inv, so a drawn ota_core must keep those two nets labelled.

Figures at tt
-------------

The whole ``signoff run signoff/stelric.toml`` gives, on the schematic at tt, a conversion error of -1.67% at dC = +200 fF, a settling error of 0.028%, a summing-node common-mode shift of 0.03 mV at the sampling edge, an input-referred noise of 0.27 fF and an active power of 0.171 mW for the whole front end. Under its ten mismatch samples the conversion error lies between -2.49% and -1.46%.
