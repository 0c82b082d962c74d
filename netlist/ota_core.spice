.subckt ota_core VDD VSS INP INN OUTP OUTN ICM VCM VBN VBP VCN VCP VNS VPS P1 P1B P1E P1EB P2 P2B HOLD HOLDB
xota VDD VSS INP INN OUTP OUTN TAIL CMC VBN VBP VNS VPS ota
xcmfb VDD VSS OUTP OUTN VCM VBN CMC P1 P1B P2 P2B HOLD HOLDB cmfb
xicmfb VDD VSS TAIL ICM VBN VBP VCN VCP P1E P1EB P1 P1B P2 P2B HOLD HOLDB icmfb
.ends ota_core
