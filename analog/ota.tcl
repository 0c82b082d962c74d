port inout VDD
port inout VSS
port in INP
port in INN
port out OUTP
port out OUTN
port inout TAIL
port in CMC
port in VBN
port in VBP
port in VNS
port in VPS

note {every cascode gate is driven by a booster of its own, which holds the sink at VNS or the fold node at VPS}

# input pair and tail
device MT nfet_01v8_lvt {D TAIL G VBN S VSS B VSS} {W 16 L 1 nf 4} {4 units, the sizing program's count}
device M1 nfet_01v8_lvt {D FOLDN G INP S TAIL B VSS} {W 96 L 1 nf 24} {24 fingers, the quietest of 12 to 64 in the sizing check}
device M2 nfet_01v8_lvt {D FOLDP G INN S TAIL B VSS} {W 96 L 1 nf 24} {24 fingers, the quietest of 12 to 64 in the sizing check}

# pmos sources and cascodes
device MP1 pfet_01v8_lvt {D FOLDN G VBP S VDD B VDD} {W 144 L 2 nf 12} {3 units, half tail plus the sink}
device MP2 pfet_01v8_lvt {D FOLDP G VBP S VDD B VDD} {W 144 L 2 nf 12} {3 units, half tail plus the sink}
device MPC1 pfet_01v8_lvt {D OUTN G PGATEN S FOLDN B FOLDN} {W 80 L 1 nf 10} {10 fingers, more gain at full scale than the program's 6 for the same noise, own well}
device MPC2 pfet_01v8_lvt {D OUTP G PGATEP S FOLDP B FOLDP} {W 80 L 1 nf 10} {10 fingers, more gain at full scale than the program's 6 for the same noise, own well}

# nmos cascodes and sinks
device MNC1 nfet_01v8_lvt {D OUTN G NGATEN S SINKN B VSS} {W 32 L 0.5 nf 8} {8 fingers for its vds,sat at full scale, held in the sizing}
device MNC2 nfet_01v8_lvt {D OUTP G NGATEP S SINKP B VSS} {W 32 L 0.5 nf 8} {8 fingers for its vds,sat at full scale, held in the sizing}
device MN1 nfet_01v8_lvt {D SINKN G CMC S VSS B VSS} {W 4 L 1 nf 1} {1 unit, half the half tail so the sources and sinks add less noise, on cmc}
device MN2 nfet_01v8_lvt {D SINKP G CMC S VSS B VSS} {W 4 L 1 nf 1} {1 unit, half the half tail so the sources and sinks add less noise, on cmc}

# nmos cascode boosters
# standard-vt inputs, so their source sits a full vsd above the cascode gate at ff and 125 c
device MBT1 pfet_01v8_lvt {D NTAILN G VBP S VDD B VDD} {W 24 L 2 nf 2} {half unit, booster current}
device MBA1 pfet_01v8 {D NGATEN G SINKN S NTAILN B VDD} {W 2 L 1 nf 1} {senses the sink, standard vt so its vsd fits under the cascode gate}
device MBB1 pfet_01v8 {D NMIRN G VNS S NTAILN B VDD} {W 2 L 1 nf 1} {sink reference, matches the sense device}
device MBD1 nfet_01v8_lvt {D NMIRN G NMIRN S VSS B VSS} {W 4 L 4 nf 1} {mirror diode, long for the booster's gain}
device MBM1 nfet_01v8_lvt {D NGATEN G NMIRN S VSS B VSS} {W 4 L 4 nf 1} {mirror output, long for the booster's gain}
device MBT2 pfet_01v8_lvt {D NTAILP G VBP S VDD B VDD} {W 24 L 2 nf 2} {half unit, booster current}
device MBA2 pfet_01v8 {D NGATEP G SINKP S NTAILP B VDD} {W 2 L 1 nf 1} {senses the sink, standard vt so its vsd fits under the cascode gate}
device MBB2 pfet_01v8 {D NMIRP G VNS S NTAILP B VDD} {W 2 L 1 nf 1} {sink reference, matches the sense device}
device MBD2 nfet_01v8_lvt {D NMIRP G NMIRP S VSS B VSS} {W 4 L 4 nf 1} {mirror diode, long for the booster's gain}
device MBM2 nfet_01v8_lvt {D NGATEP G NMIRP S VSS B VSS} {W 4 L 4 nf 1} {mirror output, long for the booster's gain}

# pmos cascode boosters
# standard-vt inputs, so their vgs exceeds the cascode's vsg and leaves the output headroom
device MQT1 nfet_01v8_lvt {D PTAILN G VBN S VSS B VSS} {W 2 L 1 nf 1} {half unit, booster current}
device MQA1 nfet_01v8 {D PGATEN G FOLDN S PTAILN B VSS} {W 4 L 2 nf 1} {senses the fold node, 4 um wide for its noise}
device MQB1 nfet_01v8 {D PMIRN G VPS S PTAILN B VSS} {W 4 L 2 nf 1} {fold reference, matches the sense device}
device MQD1 pfet_01v8_lvt {D PMIRN G PMIRN S VDD B VDD} {W 4 L 2 nf 1} {mirror diode, L 2 puts the mirror pole near 30 MHz, above the booster loop's crossover}
device MQM1 pfet_01v8_lvt {D PGATEN G PMIRN S VDD B VDD} {W 4 L 2 nf 1} {mirror output, matches the diode}
device MQT2 nfet_01v8_lvt {D PTAILP G VBN S VSS B VSS} {W 2 L 1 nf 1} {half unit, booster current}
device MQA2 nfet_01v8 {D PGATEP G FOLDP S PTAILP B VSS} {W 4 L 2 nf 1} {senses the fold node, 4 um wide for its noise}
device MQB2 nfet_01v8 {D PMIRP G VPS S PTAILP B VSS} {W 4 L 2 nf 1} {fold reference, matches the sense device}
device MQD2 pfet_01v8_lvt {D PMIRP G PMIRP S VDD B VDD} {W 4 L 2 nf 1} {mirror diode, L 2 puts the mirror pole near 30 MHz, above the booster loop's crossover}
device MQM2 pfet_01v8_lvt {D PGATEP G PMIRP S VDD B VDD} {W 4 L 2 nf 1} {mirror output, matches the diode}


# booster compensation
# each booster output gets a mim to the rail of its cascode, which brings the booster loop's crossover to 6 to 8 mhz,
# below the fold and mirror poles (30 mhz and more) and above the autozero loop's crossover at every corner
device CB1 cap_mim_m3_1 {c0 NGATEN c1 VSS} {W 10 L 10 MF 1} {nmos booster output, about 200 fF}
device CB2 cap_mim_m3_1 {c0 NGATEP c1 VSS} {W 10 L 10 MF 1} {nmos booster output, about 200 fF}
device CQ1 cap_mim_m3_1 {c0 PGATEN c1 VDD} {W 14 L 14 MF 1} {pmos booster output, about 390 fF}
device CQ2 cap_mim_m3_1 {c0 PGATEP c1 VDD} {W 14 L 14 MF 1} {pmos booster output, about 390 fF}
