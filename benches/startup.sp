Bias reference start-up from zero bias
.option reltol=1e-4

* supply on with every node at zero, then pd falls at 1 us
VSUP supply 0 pwl(0 0 50n {vdd})
RSUP supply vdd 1
VPD pdsource 0 pwl(0 0 50n {vdd} 1u {vdd} 1.002u 0)
RPD pdsource pd 100

xdut vdd 0 pd vbn vbp vcn vcp brdy vns vps bias

* gate loads of the bias lines, 1.8 pf on vbn, 6 pf on vbp and 1 pf on the cascode gates
XCBN vbn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 W=55 L=55 MF=1
XCCN vcn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCCP vcp vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* the booster references, two 2/1 gates with wiring on vns (55 ff) and two 4/2 gates with wiring on vps (155 ff)
XCNS vns 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1
XCPS vps vdd sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1
XLOAD brdy 0 0 vdd vdd brdyb sky130_fd_sc_hd__inv_1

* reference copy, an nmos unit whose drain follows vbn so that it carries what the unit diode carries
XCOPY copy vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCOPY follow copy 0
ECOPY follow 0 vbn 0 1

.control
save i(vcopy) v(brdy) v(vdd) v(pd) v(vbn) v(vbp) v(vcn) v(vcp) v(vns) v(vps)
tran 2n 16u 0 uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(pd) v(brdy) i(vcopy) v(vbn) v(vbp) v(vcn) v(vcp) v(vns) v(vps)
.endc
.end
