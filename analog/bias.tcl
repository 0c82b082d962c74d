port inout VDD
port inout VSS
port in PD
port out VBN
port out VBP
port out VCN
port out VCP
port out BRDY
port out VNS
port out VPS

# beta multiplier
device MN1 nfet_01v8_lvt {D VBN G VBN S VSS B VSS} {W 4 L 1 nf 1} {nmos unit diode}
device MN2 nfet_01v8_lvt {D VBP G VBN S DEGEN B VSS} {W 32 L 2 nf 8} {four units in w/l, long for supply rejection}
device R1 res_high_po_0p35 {P DEGEN M VSS B VSS} {L 13.1} {sets 5 uA}
device MP1 pfet_01v8_lvt {D VBP G VBP S VDD B VDD} {W 48 L 2 nf 4} {pmos unit diode, 24 in w/l so every copy runs at a low overdrive}
device MP2 pfet_01v8_lvt {D VBN G VBP S VDD B VDD} {W 96 L 4 nf 4} {one unit in w/l, long for supply rejection}

# cascode gates
device MP3 pfet_01v8_lvt {D CASCODESOURCE G VBP S VDD B VDD} {W 48 L 2 nf 4} {pmos unit}
device MN3 nfet_01v8_lvt {D CASCODESOURCE G PDB S VCN B VSS} {W 2 L 0.5 nf 1} {stacks mp3 leakage in power-down, lvt to pass vcn at 1.62 v}
device MN4 nfet_01v8_lvt {D VCN G VCN S VNS B VSS} {W 2 L 0.5 nf 1} {cascode replica of the icmfb mirror, half its density so the mirror below it keeps its vds over the lowered vns}
device R2 res_high_po_0p35 {P VNS M VSS B VSS} {L 26} {0.20 v at ss_hot, the ota's sinks 50 mv over their vds,sat through the boosters}
device R3 res_high_po_0p35 {P VDD M VPS B VSS} {L 24} {0.21 v at ss_hot, the ota's sources and pmos cascodes share the fold margin under mismatch}
device R3B res_high_po_0p35 {P VPS M PCAS B VSS} {L 12} {with r3, unit drain 0.28 v below vdd at ss_hot}
device MP4 pfet_01v8_lvt {D VCP G VCP S PCAS B VDD} {W 8 L 0.5 nf 1} {cascode replica of the icmfb load}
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
device MP12 pfet_01v8_lvt {D CURRSOURCE G VBP S VDD B VDD} {W 12 L 2 nf 1} {quarter unit}
device MP13 pfet_01v8 {D CURROK G PD S CURRSOURCE B VDD} {W 1 L 0.5 nf 1} {stacks mp12 leakage in power-down}
device MN12 nfet_01v8_lvt {D CURROK G VBN S HALFDEGEN B VSS} {W 8 L 2 nf 2} {quarter of mn2}
device R4 res_high_po_0p35 {P HALFDEGEN M VSS B VSS} {L 70} {trips near half current}
device MN13 nfet_01v8 {D CURROK G KICK S VSS B VSS} {W 0.42 L 0.5 nf 1} {low while the start-up kicks}
device MP14 pfet_01v8 {D CURRBAD G CURROK S VDD B VDD} {W 0.42 L 0.5 nf 1} {inverter}
device MN14 nfet_01v8 {D CURRBAD G CURROK S VSS B VSS} {W 0.42 L 0.5 nf 1} {inverter}

# supply check
# two pnp branches from a divider compare vbe with vbe plus a ptat drop, so the trip is a bandgap scaled by r5 and r6
# the output is on the mn17 side, so a pair without bias or loads without headroom reads as a bad supply
device MP15 pfet_01v8 {D DSWITCH G PD S VDD B VDD} {W 4 L 0.5 nf 1} {off in power-down, wide so its drop is small against the divider}
device R5 res_high_po_0p35 {P DSWITCH M DIV B VSS} {L 298} {top of the divider, sets the trip with r6}
device R6 res_high_po_0p35 {P DIV M HYST B VSS} {L 1120} {bottom of the divider, 1 ua at the trip}
device R7 res_high_po_0p35 {P HYST M VSS B VSS} {L 150} {hysteresis, shorted while the supply is bad}
device MN21 nfet_01v8 {D HYST G SUPBAD S VSS B VSS} {W 0.42 L 0.5 nf 1} {shorts r7 while the supply is bad}
device R8 res_high_po_0p35 {P DIV M DA B VSS} {L 600} {branch resistor, sets the ptat share against r10}
device R9 res_high_po_0p35 {P DIV M DB B VSS} {L 600} {branch resistor, as r8}
device R10 res_high_po_0p35 {P DB M DC B VSS} {L 155} {vt ln 24 at 0.5 ua}
device Q1 pnp_05v5 {collector VSS base VSS emitter DA} {model pnp_05v5_W3p40L3p40 m 1} {single unit}
device Q2 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q3 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q4 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q5 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q6 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q7 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q8 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q9 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q10 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q11 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q12 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q13 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q14 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q15 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q16 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q17 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q18 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q19 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q20 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q21 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q22 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q23 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q24 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device Q25 pnp_05v5 {collector VSS base VSS emitter DC} {model pnp_05v5_W3p40L3p40 m 1} {one of 24 units, a density of 1/24}
device MN17 nfet_01v8_lvt {D SUPOK G DA S DTAIL B VSS} {W 32 L 8 nf 4} {comparator pair, 256 um2 for a 0.5 mv offset}
device MN18 nfet_01v8_lvt {D DPAIR G DB S DTAIL B VSS} {W 32 L 8 nf 4} {comparator pair, as mn17}
device MN19 nfet_01v8_lvt {D DTAIL G VBN S VSS B VSS} {W 1 L 4 nf 1} {tail, a sixteenth of the nmos unit in w/l}
device MP16 pfet_01v8_lvt {D LOADA1 G DPAIR S VDD B VDD} {W 2 L 8 nf 1} {load, one of four in series, 2/32 so its gm is a quarter of the pair's}
device MP40 pfet_01v8_lvt {D LOADA2 G DPAIR S LOADA1 B VDD} {W 2 L 8 nf 1} {load, one of four in series}
device MP41 pfet_01v8_lvt {D LOADA3 G DPAIR S LOADA2 B VDD} {W 2 L 8 nf 1} {load, one of four in series}
device MP42 pfet_01v8_lvt {D DPAIR G DPAIR S LOADA3 B VDD} {W 2 L 8 nf 1} {load, one of four in series}
device MP17 pfet_01v8_lvt {D LOADB1 G DPAIR S VDD B VDD} {W 2 L 8 nf 1} {load, as mp16}
device MP43 pfet_01v8_lvt {D LOADB2 G DPAIR S LOADB1 B VDD} {W 2 L 8 nf 1} {load, as mp40}
device MP44 pfet_01v8_lvt {D LOADB3 G DPAIR S LOADB2 B VDD} {W 2 L 8 nf 1} {load, as mp41}
device MP45 pfet_01v8_lvt {D SUPOK G DPAIR S LOADB3 B VDD} {W 2 L 8 nf 1} {load, as mp42}
device MN23 nfet_01v8 {D SUPOK G PD S VSS B VSS} {W 0.42 L 0.5 nf 1} {low in power-down}
device MN22 nfet_01v8 {D SUPOK G KICK S VSS B VSS} {W 0.42 L 0.5 nf 1} {low while the start-up kicks}
device MP18 pfet_01v8 {D DPAIR G PDB S VDD B VDD} {W 0.42 L 0.5 nf 1} {holds the loads off in power-down}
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
wire VNS 2f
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
wire DIV 2f
wire DA 2f
wire DB 2f
wire HYST 1f
wire DPAIR 2f
wire DTAIL 1f
wire LOADA1 1f
wire LOADA2 1f
wire LOADA3 1f
wire LOADB1 1f
wire LOADB2 1f
wire LOADB3 1f
wire SUPOK 2f
wire DC 2f
wire SUPBAD 2f
wire READY1 1f
wire READY2 1f
wire READY3 1f
