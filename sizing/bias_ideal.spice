* nominal unit bias from ideal current sources, for the sizing sweep only
.subckt bias_ideal VDD VSS VBN VBP VCN VCP
ibn VDD VBN dc 5u
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp VBP VSS dc 5u
xbp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gates: a unit cascode at 5 uA with its source held 0.2 V off the rail
icn VDD VCN dc 5u
xcn VCN VCN ncs VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcns ncs VSS dc 0.2
icp VCP VSS dc 5u
xcp VCP VCP pcs VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcps VDD pcs dc 0.2
.ends bias_ideal
