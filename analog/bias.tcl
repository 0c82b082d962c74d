port inout VDD
port inout VSS
port in PD
port out VBN
port out VBP
port out VCN
port out VCP
port out BRDY

# beta multiplier
device MN1 nfet_01v8_lvt {D VBN G VBN S VSS B VSS} {W 4 L 1 nf 1} {nmos unit diode}
device MN2 nfet_01v8_lvt {D VBP G VBN S DEGEN B VSS} {W 32 L 2 nf 8} {four units in w/l, long for supply rejection}
device R1 res_high_po_0p35 {P DEGEN M VSS B VSS} {L 13.1} {sets 5 uA}
device MP1 pfet_01v8_lvt {D VBP G VBP S VDD B VDD} {W 8 L 1 nf 1} {pmos unit diode}
device MP2 pfet_01v8_lvt {D VBN G VBP S VDD B VDD} {W 16 L 2 nf 2} {one unit in w/l, long for supply rejection}

# cascode gates
device MP3 pfet_01v8_lvt {D CASCODESOURCE G VBP S VDD B VDD} {W 8 L 1 nf 1} {pmos unit}
device MN3 nfet_01v8_lvt {D CASCODESOURCE G PDB S VCN B VSS} {W 2 L 0.5 nf 1} {stacks mp3 leakage in power-down, lvt to pass vcn at 1.62 v}
device MN4 nfet_01v8_lvt {D VCN G VCN S NCAS B VSS} {W 4 L 0.5 nf 1} {cascode replica}
device R2 res_high_po_0p35 {P NCAS M VSS B VSS} {L 36} {unit drain 0.2 v above vss}
device R3 res_high_po_0p35 {P VDD M PCAS B VSS} {L 36} {unit drain 0.2 v below vdd}
device MP4 pfet_01v8_lvt {D VCP G VCP S PCAS B VDD} {W 8 L 0.5 nf 1} {cascode replica}
device MN5 nfet_01v8_lvt {D VCP G VBN S VSS B VSS} {W 4 L 1 nf 1} {nmos unit}

# power-down
device MP5 pfet_01v8 {D PDB G PD S VDD B VDD} {W 0.84 L 0.5 nf 1} {inverter, long for leakage}
device MN6 nfet_01v8 {D PDB G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {inverter, long for leakage}
device MN7 nfet_01v8 {D VBN G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {clamp}
device MN8 nfet_01v8 {D VCN G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {clamp}
device MP6 pfet_01v8 {D VBP G PDB S VDD B VDD} {W 0.42 L 0.5 nf 1} {clamp}
device MP7 pfet_01v8 {D VCP G PDB S VDD B VDD} {W 0.42 L 0.5 nf 1} {clamp}

# start-up
device MP8 pfet_01v8 {D PULL1 G PD S VDD B VDD} {W 0.42 L 15 nf 1} {weak pull-up}
device MP9 pfet_01v8 {D PULL2 G PD S PULL1 B VDD} {W 0.42 L 15 nf 1} {weak pull-up}
device MP10 pfet_01v8 {D KICK G PD S PULL2 B VDD} {W 0.42 L 15 nf 1} {weak pull-up}
device MN9 nfet_01v8_lvt {D KICK G VBN S VSS B VSS} {W 1.5 L 1.5 nf 1} {sense, releases the start-up}
device MP11 pfet_01v8 {D KICK G PDB S VDD B VDD} {W 0.42 L 0.5 nf 1} {armed in power-down}
device MN10 nfet_01v8 {D VBP G KICK S KICKSOURCE B VSS} {W 0.42 L 2 nf 1} {start-up, pulls vbp low}
device MN11 nfet_01v8 {D KICKSOURCE G PDB S VSS B VSS} {W 0.42 L 0.15 nf 1} {off in power-down}

# current check
device MP12 pfet_01v8_lvt {D CURRSOURCE G VBP S VDD B VDD} {W 2 L 1 nf 1} {quarter unit}
device MP13 pfet_01v8 {D CURROK G PD S CURRSOURCE B VDD} {W 1 L 0.5 nf 1} {stacks mp12 leakage in power-down}
device MN12 nfet_01v8_lvt {D CURROK G VBN S HALFDEGEN B VSS} {W 8 L 2 nf 2} {quarter of mn2}
device R4 res_high_po_0p35 {P HALFDEGEN M VSS B VSS} {L 70} {trips near half current}
device MN13 nfet_01v8 {D CURROK G KICK S VSS B VSS} {W 0.42 L 0.5 nf 1} {low while the start-up kicks}
device MP14 pfet_01v8 {D CURRBAD G CURROK S VDD B VDD} {W 0.42 L 0.5 nf 1} {inverter}
device MN14 nfet_01v8 {D CURRBAD G CURROK S VSS B VSS} {W 0.42 L 0.5 nf 1} {inverter}

# supply check
device MP15 pfet_01v8 {D DSWITCH G PD S VDD B VDD} {W 1 L 1 nf 1} {off in power-down}
device R5 res_high_po_0p35 {P DSWITCH M DTOP B VSS} {L 660} {sets the 1.5 v trip}
device MN15 nfet_01v8_lvt {D DTOP G DTOP S DMID B VSS} {W 32 L 1 nf 8} {weak inversion diode}
device MN16 nfet_01v8_lvt {D DMID G DMID S VSS B VSS} {W 32 L 1 nf 8} {weak inversion diode}
device MN17 nfet_01v8_lvt {D SUPLOW G DMID S VSS B VSS} {W 32 L 1 nf 8} {mirror}
device MP16 pfet_01v8_lvt {D SUPSOURCE G VBP S VDD B VDD} {W 1 L 1 nf 1} {1/8 unit}
device MP17 pfet_01v8 {D SUPLOW G PD S SUPSOURCE B VDD} {W 1 L 0.5 nf 1} {stacks mp16 leakage in power-down}
device MN18 nfet_01v8 {D SUPLOW G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {low in power-down}
device MN19 nfet_01v8 {D DMID G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {low in power-down}
device MN20 nfet_01v8_lvt {D HYST G DMID S VSS B VSS} {W 2 L 1 nf 1} {hysteresis}
device MN21 nfet_01v8 {D SUPLOW G SUPOK S HYST B VSS} {W 0.42 L 0.5 nf 1} {hysteresis}
device MP18 pfet_01v8_lvt {D OKSOURCE G VBP S VDD B VDD} {W 1 L 1 nf 1} {1/8 unit}
device MP19 pfet_01v8 {D SUPOK G PD S OKSOURCE B VDD} {W 1 L 0.5 nf 1} {stacks mp18 leakage in power-down}
device MN22 nfet_01v8_lvt {D SUPOK G SUPLOW S VSS B VSS} {W 1 L 1 nf 1} {trips at one nmos vgs}
device MN23 nfet_01v8 {D SUPOK G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {low in power-down}
device MP20 pfet_01v8 {D SUPBAD G SUPOK S VDD B VDD} {W 0.42 L 0.5 nf 1} {inverter}
device MN24 nfet_01v8_lvt {D SUPBAD G SUPOK S VSS B VSS} {W 0.42 L 0.5 nf 1} {inverter}

# ready
# hvt pull-ups against lvt pull-downs keep brdy low while the supply is below 1 v
device MP21 pfet_01v8_hvt {D READY1 G PD S VDD B VDD} {W 1 L 0.5 nf 1} {nor4}
device MP22 pfet_01v8_hvt {D READY2 G KICK S READY1 B VDD} {W 1 L 0.5 nf 1} {nor4}
device MP23 pfet_01v8_hvt {D READY3 G CURRBAD S READY2 B VDD} {W 1 L 0.5 nf 1} {nor4}
device MP24 pfet_01v8_hvt {D BRDY G SUPBAD S READY3 B VDD} {W 1 L 0.5 nf 1} {nor4}
device MN25 nfet_01v8_lvt {D BRDY G PD S VSS B VSS} {W 1 L 0.5 nf 1} {nor4}
device MN26 nfet_01v8_lvt {D BRDY G KICK S VSS B VSS} {W 1 L 0.5 nf 1} {nor4}
device MN27 nfet_01v8_lvt {D BRDY G CURRBAD S VSS B VSS} {W 1 L 0.5 nf 1} {nor4}
device MN28 nfet_01v8_lvt {D BRDY G SUPBAD S VSS B VSS} {W 1 L 0.5 nf 1} {nor4}

wire DEGEN 2f
wire NCAS 2f
wire PCAS 2f
wire CASCODESOURCE 2f
wire PDB 5f
wire PULL1 1f
wire PULL2 1f
wire KICK 3f
wire KICKSOURCE 1f
wire CURROK 2f
wire CURRSOURCE 1f
wire HALFDEGEN 2f
wire CURRBAD 2f
wire DSWITCH 1f
wire DTOP 2f
wire DMID 3f
wire SUPLOW 2f
wire SUPSOURCE 1f
wire HYST 1f
wire SUPOK 2f
wire OKSOURCE 1f
wire SUPBAD 2f
wire READY1 1f
wire READY2 1f
wire READY3 1f
