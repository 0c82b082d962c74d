port inout VDD
port inout VSS
port in TAIL
port out ICM
port in VBN
port in VBP
port in VCN
port in VCP
port in P1E
port in P1EB
port in P1
port in P1B
port in P2
port in P2B
port in HOLD
port in HOLDB

# tail sample and autozero
# the autozero switch is a t whose middle is held in ph2, because 1.4 fF from icm across a plain switch moved the
# summing-node common mode by 1.3 mV on the drawn core; the inv side opens on p1e, and the icm side and the hold
# change on p1 50 ns later, so that neither edge moves inv
device CS cap_mim_m3_1 {c0 INV c1 TAIL} {W 22.2 L 22.2 MF 1} {tail sample, 1 pF against leakage drift}
device MZN nfet_01v8_lvt {D INV G P1E S AZM B VSS} {W 0.84 L 0.15 nf 1} {autozero, twice the dummy so that the dummy takes its channel charge}
device MZP pfet_01v8_lvt {D INV G P1EB S AZM B VDD} {W 0.84 L 0.35 nf 1} {autozero, twice the dummy so that the dummy takes its channel charge}
device MYN nfet_01v8_lvt {D AZM G P1 S ICM B VSS} {W 0.84 L 0.15 nf 1} {icm side of the t, opens on p1 after the inv side, as mzn}
device MYP pfet_01v8_lvt {D AZM G P1B S ICM B VDD} {W 0.84 L 0.35 nf 1} {icm side of the t, opens on p1 after the inv side, as mzp}
device MG nfet_01v8 {D AZM G P1B S VCP B VSS} {W 0.42 L 0.5 nf 1} {holds the middle of the t near icm's autozero level, long for sleep leakage}
device MDN nfet_01v8_lvt {D INV G P1EB S INV B VSS} {W 0.42 L 0.15 nf 1} {half-size dummy of mzn}
device MDP pfet_01v8_lvt {D INV G P1E S INV B VDD} {W 0.42 L 0.35 nf 1} {half-size dummy of mzp}

# two-stage amplifier
device MT pfet_01v8_lvt {D SRC G VBP S VDD B VDD} {W 48 L 2 nf 4} {first stage, 1 unit}
device MA pfet_01v8_lvt {D MIRC G INV S SRC B VDD} {W 16 L 1 nf 2} {pair, weak inversion for headroom}
device MB pfet_01v8_lvt {D STGC G VCP S SRC B VDD} {W 16 L 1 nf 2} {pair, vcp is the reference}
device M3 nfet_01v8_lvt {D MIR G MIRC S VSS B VSS} {W 4 L 2 nf 1} {mirror load}
device MC3 nfet_01v8_lvt {D MIRC G VCN S MIR B VSS} {W 4 L 0.5 nf 1} {mirror cascode, unit}
device M4 nfet_01v8_lvt {D MID G MIRC S VSS B VSS} {W 4 L 2 nf 1} {mirror load}
device MC4 nfet_01v8_lvt {D STGC G VCN S MID B VSS} {W 4 L 0.5 nf 1} {mirror cascode, unit}
device M5 nfet_01v8_lvt {D ICM G STGC S VSS B VSS} {W 24 L 2 nf 6} {second stage, 6 times m4}
device M6 pfet_01v8_lvt {D TOP G VBP S VDD B VDD} {W 144 L 2 nf 12} {second stage, 3 units}
device MC6 pfet_01v8_lvt {D ICM G VCP S TOP B VDD} {W 24 L 0.5 nf 3} {load cascode, 3 units}
# compensation, slower in autozero
device CC cap_mim_m3_1 {c0 STGC c1 ICM} {W 14 L 14 MF 1} {miller, about 0.4 pF}
device CA1 cap_mim_m3_1 {c0 STGC c1 SLOW} {W 25.4 L 25.4 MF 1} {half the extra miller in autozero, under the 30 um generator limit}
device CA2 cap_mim_m3_1 {c0 STGC c1 SLOW} {W 25.4 L 25.4 MF 1} {other half, 2.6 pF together}
device MSN nfet_01v8_lvt {D SLOW G P1E S ICM B VSS} {W 0.42 L 0.15 nf 1} {extra miller in autozero}
device MSP pfet_01v8_lvt {D SLOW G P1EB S ICM B VDD} {W 0.84 L 0.35 nf 1} {extra miller in autozero}

