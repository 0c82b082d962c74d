* stelric top level

* analog part, with hold from outside
.subckt stelric_core VDD VSS PD PH1 PH1E PH2 HOLD VEX VCM INP INN EXC OUTP OUTN BRDY
xbias VDD VSS PDD VBN VBP VCN VCP BRDY VNS VPS bias
xsw VDD VSS PD PH1 PH1E PH2 HOLD VEX VCM INP INN FP FN OUTP OUTN EXC EXR P1 P1B P1E P1EB P2 P2B HOLDB PDD switches
xcore VDD VSS INP INN OUTP OUTN ICM VCM VBN VBP VCN VCP VNS VPS P1 P1B P1E P1EB P2 P2B HOLD HOLDB ota_core

* feedback capacitors, five 100 ff units a side, top plates on the summing node
xcfp1 INP FP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfp2 INP FP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfp3 INP FP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfp4 INP FP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfp5 INP FP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfn1 INN FN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfn2 INN FN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfn3 INN FN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfn4 INN FN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcfn5 INN FN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* reference capacitors, twenty units a side, driven in antiphase to the sensor
xcrp1 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp2 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp3 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp4 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp5 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp6 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp7 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp8 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp9 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp10 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp11 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp12 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp13 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp14 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp15 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp16 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp17 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp18 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp19 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrp20 INP EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn1 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn2 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn3 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn4 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn5 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn6 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn7 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn8 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn9 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn10 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn11 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn12 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn13 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn14 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn15 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn16 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn17 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn18 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn19 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcrn20 INN EXR sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* input common-mode feedback capacitors, twelve units a side
xcip1 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip2 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip3 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip4 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip5 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip6 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip7 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip8 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip9 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip10 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip11 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcip12 INP ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin1 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin2 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin3 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin4 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin5 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin6 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin7 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin8 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin9 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin10 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin11 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xcin12 INN ICM sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* wiring estimates
cwinp INP VSS 300f
cwinn INN VSS 300f
cwfp FP VSS 5f
cwfn FN VSS 5f
cwfxp FP INP 2.5f
cwfxn FN INN 2.5f
cwexr EXR VSS 60f
cwicm ICM VSS 20f
cwvbn VBN VSS 40f
cwvbp VBP VSS 40f
cwvcn VCN VSS 40f
cwvcp VCP VSS 40f
cwvps VPS VSS 20f
cwvns VNS VSS 20f
cwp1 P1 VSS 20f
cwp1b P1B VSS 20f
cwp1e P1E VSS 20f
cwp1eb P1EB VSS 20f
cwp2 P2 VSS 20f
cwp2b P2B VSS 20f
cwholdb HOLDB VSS 10f
cwbrdy BRDY VSS 5f
cwpdd PDD VSS 10f
.ends

* whole macro with the wake-up sequencer
.subckt stelric VDD VSS PD PH1 PH1E PH2 VEX VCM INP INN EXC OUTP OUTN VALID
xana VDD VSS PD PH1 PH1E PH2 HOLD VEX VCM INP INN EXC OUTP OUTN BRDY stelric_core
xseq VDD VSS PD BRDY PH1 HOLD VALID sequencer
cwhold HOLD VSS 10f
.ends
