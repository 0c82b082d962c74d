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
port in VCN
port in VCP

# input pair and tail
device MT nfet_01v8_lvt {D TAIL G VBN S VSS B VSS} {W 24 L 1 nf 6} {6 units, gp result}
device M1 nfet_01v8_lvt {D FOLDN G INP S TAIL B VSS} {W 96 L 1 nf 24} {24 fingers, gp result}
device M2 nfet_01v8_lvt {D FOLDP G INN S TAIL B VSS} {W 96 L 1 nf 24} {24 fingers, gp result}

# pmos sources and cascodes
device MP1 pfet_01v8_lvt {D FOLDN G VBP S VDD B VDD} {W 40 L 1 nf 5} {5 units, half tail plus sink}
device MP2 pfet_01v8_lvt {D FOLDP G VBP S VDD B VDD} {W 40 L 1 nf 5} {5 units, half tail plus sink}
device MPC1 pfet_01v8_lvt {D OUTN G VCP S FOLDN B FOLDN} {W 80 L 2 nf 10} {10 fingers, gp result, own well}
device MPC2 pfet_01v8_lvt {D OUTP G VCP S FOLDP B FOLDP} {W 80 L 2 nf 10} {10 fingers, gp result, own well}

# nmos cascodes and sinks
device MNC1 nfet_01v8_lvt {D OUTN G VCN S SINKN B VSS} {W 48 L 0.5 nf 12} {12 fingers, gp result}
device MNC2 nfet_01v8_lvt {D OUTP G VCN S SINKP B VSS} {W 48 L 0.5 nf 12} {12 fingers, gp result}
device MN1 nfet_01v8_lvt {D SINKN G VBN S VSS B VSS} {W 4 L 1 nf 1} {1 unit, gp result}
device MN2 nfet_01v8_lvt {D SINKP G VBN S VSS B VSS} {W 4 L 1 nf 1} {1 unit, gp result}
device MN3 nfet_01v8_lvt {D SINKN G CMC S VSS B VSS} {W 4 L 1 nf 1} {1 unit on cmc, gp result}
device MN4 nfet_01v8_lvt {D SINKP G CMC S VSS B VSS} {W 4 L 1 nf 1} {1 unit on cmc, gp result}

wire FOLDN 5f
wire FOLDP 5f
wire SINKN 3f
wire SINKP 3f
