port inout VDD
port inout VSS
port in PD
port in PH1
port in PH1E
port in PH2
port in HOLD
port in VEX
port in VCM
port inout XP
port inout XN
port inout FP
port inout FN
port inout OUTP
port inout OUTN
port out EXC
port out EXR
port out P1
port out P1B
port out P1E
port out P1EB
port out P2
port out P2B
port out HOLDB
port out PDD

note {phases gated by HOLD: P1 = PH1 or HOLD, P1E = PH1E or HOLD, P2 = PH2 and not HOLD}
note {power-down clamps hold OUTP and OUTN at VCM, so no off switch sits across VCM and a rail}
note {PDD follows PD about 20 ns late, so VALID falls before any clamp or bias line moves the output}
note {logic gates use 0.5 um channels, because 0.15 um devices leak about 0.1 uA per um when off at ff and 125 C}

# hold inverter
device MHP pfet_01v8 {D HOLDB G HOLD S VDD B VDD} {W 2 L 0.5 nf 1} {drives three gate pairs}
device MHN nfet_01v8 {D HOLDB G HOLD S VSS B VSS} {W 1 L 0.5 nf 1} {half the pmos width}

# p1 = ph1 or hold
device MA1P pfet_01v8 {D A1 G PH1 S VDD B VDD} {W 4 L 0.5 nf 1} {series pair, twice the single width}
device MA2P pfet_01v8 {D P1B G HOLD S A1 B VDD} {W 4 L 0.5 nf 1} {series pair, twice the single width}
device MA1N nfet_01v8 {D P1B G PH1 S VSS B VSS} {W 1 L 0.5 nf 1} {nor pull-down}
device MA2N nfet_01v8 {D P1B G HOLD S VSS B VSS} {W 1 L 0.5 nf 1} {nor pull-down}
device MA3P pfet_01v8 {D P1 G P1B S VDD B VDD} {W 4 L 0.5 nf 2} {drives s3, excitation and cmfb gates}
device MA3N nfet_01v8 {D P1 G P1B S VSS B VSS} {W 2 L 0.5 nf 1} {edges near 1 ns into 100 fF}

# p1e = ph1e or hold
device MB1P pfet_01v8 {D B1 G PH1E S VDD B VDD} {W 4 L 0.5 nf 1} {series pair, twice the single width}
device MB2P pfet_01v8 {D P1EB G HOLD S B1 B VDD} {W 4 L 0.5 nf 1} {series pair, twice the single width}
device MB1N nfet_01v8 {D P1EB G PH1E S VSS B VSS} {W 1 L 0.5 nf 1} {nor pull-down}
device MB2N nfet_01v8 {D P1EB G HOLD S VSS B VSS} {W 1 L 0.5 nf 1} {nor pull-down}
device MB3P pfet_01v8 {D P1E G P1EB S VDD B VDD} {W 4 L 0.5 nf 2} {drives s1 and icmfb gates}
device MB3N nfet_01v8 {D P1E G P1EB S VSS B VSS} {W 2 L 0.5 nf 1} {edges near 1 ns into 100 fF}

# p2 = ph2 and not hold
device MC1P pfet_01v8 {D P2B G PH2 S VDD B VDD} {W 2 L 0.5 nf 1} {nand pull-up}
device MC2P pfet_01v8 {D P2B G HOLDB S VDD B VDD} {W 2 L 0.5 nf 1} {nand pull-up}
device MC1N nfet_01v8 {D P2B G PH2 S C1 B VSS} {W 2 L 0.5 nf 1} {series pair, twice the single width}
device MC2N nfet_01v8 {D C1 G HOLDB S VSS B VSS} {W 2 L 0.5 nf 1} {series pair, twice the single width}
device MC3P pfet_01v8 {D P2 G P2B S VDD B VDD} {W 4 L 0.5 nf 2} {drives s2, excitation and cmfb gates}
device MC3N nfet_01v8 {D P2 G P2B S VSS B VSS} {W 2 L 0.5 nf 1} {edges near 1 ns into 100 fF}

# delayed power-down, a starved inverter into 100 ff
device MD1P pfet_01v8 {D D1 G PD S VDD B VDD} {W 0.42 L 4 nf 1} {weak, about 20 ns into the capacitor}
device MD1N nfet_01v8 {D D1 G PD S VSS B VSS} {W 0.42 L 4 nf 1} {weak, about 20 ns into the capacitor}
device CD1 cap_mim_m3_1 {c0 D1 c1 VSS} {W 6.92 L 6.92 MF 1} {one 100 ff unit sets the delay}
device MD2P pfet_01v8 {D PDD G D1 S VDD B VDD} {W 2 L 0.5 nf 1} {restores the edge, drives bias and clamps}
device MD2N nfet_01v8 {D PDD G D1 S VSS B VSS} {W 1 L 0.5 nf 1} {restores the edge, drives bias and clamps}
device MD3P pfet_01v8 {D PDB G PDD S VDD B VDD} {W 1 L 0.5 nf 1} {two clamp gates only}
device MD3N nfet_01v8 {D PDB G PDD S VSS B VSS} {W 0.5 L 0.5 nf 1} {two clamp gates only}

# s1, summing node onto the opposite output
device MS1PN nfet_01v8_lvt {D XP G P1E S OUTN B VSS} {W 4 L 0.15 nf 1} {2.6 kohm at ss_cold keeps the autozero margin}
device MS1PP pfet_01v8_lvt {D XP G P1EB S OUTN B VDD} {W 8 L 0.35 nf 2} {conducts at mid-rail when the nmos is weak}
device MS1NN nfet_01v8_lvt {D XN G P1E S OUTP B VSS} {W 4 L 0.15 nf 1} {2.6 kohm at ss_cold keeps the autozero margin}
device MS1NP pfet_01v8_lvt {D XN G P1EB S OUTP B VDD} {W 8 L 0.35 nf 2} {conducts at mid-rail when the nmos is weak}

# s2, feedback plate onto the output
device MS2PN nfet_01v8_lvt {D FP G P2 S OUTN B VSS} {W 4 L 0.15 nf 1} {keeps the feedback zero far above crossover}
device MS2PP pfet_01v8_lvt {D FP G P2B S OUTN B VDD} {W 8 L 0.35 nf 2} {conducts at mid-rail when the nmos is weak}
device MS2NN nfet_01v8_lvt {D FN G P2 S OUTP B VSS} {W 4 L 0.15 nf 1} {keeps the feedback zero far above crossover}
device MS2NP pfet_01v8_lvt {D FN G P2B S OUTP B VDD} {W 8 L 0.35 nf 2} {conducts at mid-rail when the nmos is weak}

# s3, feedback plate to vcm
device MS3PN nfet_01v8_lvt {D FP G P1 S VCM B VSS} {W 1 L 0.15 nf 1} {0.5 pf plate, settles in ns}
device MS3PP pfet_01v8_lvt {D FP G P1B S VCM B VDD} {W 2 L 0.35 nf 1} {matches the nmos charge}
device MS3NN nfet_01v8_lvt {D FN G P1 S VCM B VSS} {W 1 L 0.15 nf 1} {0.5 pf plate, settles in ns}
device MS3NP pfet_01v8_lvt {D FN G P1B S VCM B VDD} {W 2 L 0.35 nf 1} {matches the nmos charge}

# excitation drive, vss in p1 and vex in p2
device ME1N nfet_01v8 {D EXC G P1 S VSS B VSS} {W 10 L 0.15 nf 2} {5 pf to 0.01% in 20 ns}
device ME2N nfet_01v8 {D EXC G P2 S VEX B VSS} {W 10 L 0.3 nf 2} {long channel keeps sleep leakage low}
device ME2P pfet_01v8 {D EXC G P2B S VEX B VDD} {W 20 L 0.3 nf 4} {passes 0.8 v at 1.62 v supply}

# reference drive, vex in p1 and vss in p2
device MR1N nfet_01v8 {D EXR G P2 S VSS B VSS} {W 10 L 0.15 nf 2} {4.6 pf to 0.01% in 20 ns}
device MR2N nfet_01v8 {D EXR G P1 S VEX B VSS} {W 10 L 0.3 nf 2} {long channel keeps sleep leakage low}
device MR2P pfet_01v8 {D EXR G P1B S VEX B VDD} {W 20 L 0.3 nf 4} {passes 0.8 v at 1.62 v supply}

# power-down clamps of the outputs
device MKPN nfet_01v8 {D OUTP G PDD S VCM B VSS} {W 0.5 L 0.15 nf 1} {only holds the idle output}
device MKPP pfet_01v8 {D OUTP G PDB S VCM B VDD} {W 1 L 0.15 nf 1} {only holds the idle output}
device MKNN nfet_01v8 {D OUTN G PDD S VCM B VSS} {W 0.5 L 0.15 nf 1} {only holds the idle output}
device MKNP pfet_01v8 {D OUTN G PDB S VCM B VDD} {W 1 L 0.15 nf 1} {only holds the idle output}

wire A1 0.5f
wire B1 0.5f
wire C1 0.5f
wire PDB 3f
wire D1 2f
