* flat core as the extraction writes it, cut down to the booster outputs and their neighbours
.subckt ota_core VDD VSS INP INN OUTP OUTN
X1 xota_foldn xota_pgaten OUTN xota_foldn sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 OUTN xota_pgaten xota_foldn xota_foldn sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 VDD xota_pmirn xota_pgaten VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X4 xota_ptailn xota_foldn xota_pgaten VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X5 xota_pgaten VDD sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 xota_foldp xota_pgatep OUTP xota_foldp sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X7 VDD xota_pmirp xota_pgatep VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X8 xota_sinkn xota_ngaten OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X9 OUTP xota_ngatep xota_sinkp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X10 VSS xota_nmirp xota_ngatep VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
Cw1 OUTN xota_pgaten 5.7e-15
.ends ota_core
.subckt other A B
X1 OUTN xota_pgaten B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
