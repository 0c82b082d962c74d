.subckt ota_core VDD VSS INP INN OUTP OUTN ICM VCM VBN VBP VCN VCP P1 P1B P1E P1EB P2 P2B HOLD HOLDB
xota VDD VSS INP INN OUTP OUTN TAIL CMC VBN VBP VCN VCP ota
xcmfb VDD VSS OUTP OUTN VCM VBN CMC P1 P1B P2 P2B HOLD HOLDB cmfb
xicmfb VDD VSS TAIL ICM VBN VBP VCN VCP P1E P1EB P2 P2B HOLD HOLDB icmfb

* wire load estimates
ctail TAIL VSS 10f
ccmc CMC VSS 8f
.ends ota_core
