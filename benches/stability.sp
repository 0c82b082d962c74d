Stelric ota_core loop stability
.include ../netlist/ota_core.spice
.param vdd=1.8
.option reltol=1e-4

* supplies and host references
vdd vdd 0 {vdd}
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 200
vvex vexs 0 0.8
rvex vexs vex 50
vpd pds 0 0
rpd pds pd 100

* static phase levels through the host impedance
vhi his 0 {vdd}
vlo los 0 0
rhi1 his hi1 100
rhi2 his hi2 100
rlo1 los lo1 100
rlo2 los lo2 100

xbias vdd 0 pd vbn vbp vcn vcp brdy vns vps bias

* charge transfer (PH2): differential, common-mode and icmfb loops
xa vdd 0 gpa gna outpa outna icma vcm vbn vbp vcn vcp vns vps lo1 hi1 lo1 hi1 hi1 lo1 lo1 hi1 ota_core
csa_p xpa vex 2p
csa_n xna vex 2p
xra_p xpa 0 sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xra_n xna 0 sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xia_p1 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p2 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p3 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p4 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p5 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p6 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p7 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p8 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p9 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p10 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p11 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_p12 xpa icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n1 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n2 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n3 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n4 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n5 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n6 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n7 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n8 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n9 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n10 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n11 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xia_n12 xna icmba sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
cpa_p xpa 0 1.3p
cpa_n xna 0 1.3p
xfa_p xpa fpa sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xfa_n xna fna sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xs1a_pn xpa lo1 outna 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1a_pp xpa hi1 outna vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs1a_nn xna lo1 outpa 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1a_np xna hi1 outpa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2a_pn fpa hi1 outna 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2a_pp fpa lo1 outna vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2a_nn fna hi1 outpa 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2a_np fna lo1 outpa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cla_p outpa 0 1.1p
cla_n outna 0 1.1p

* autozero (PH1): differential loop through S1
xb vdd 0 gpb gnb outpb outnb icmb vcm vbn vbp vcn vcp vns vps hi2 lo2 hi2 lo2 lo2 hi2 lo2 hi2 ota_core
csb_p xpb 0 2p
csb_n xnb 0 2p
xrb_p xpb vex sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xrb_n xnb vex sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xib_p1 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p2 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p3 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p4 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p5 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p6 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p7 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p8 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p9 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p10 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p11 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_p12 xpb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n1 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n2 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n3 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n4 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n5 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n6 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n7 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n8 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n9 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n10 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n11 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xib_n12 xnb icmb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
cpb_p xpb 0 1.3p
cpb_n xnb 0 1.3p
xfb_p xpb fpb sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xfb_n xnb fnb sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xs1b_pn xpb hi2 outnb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1b_pp xpb lo2 outnb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs1b_nn xnb hi2 outpb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1b_np xnb lo2 outpb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3b_pn fpb hi2 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3b_pp fpb lo2 vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs3b_nn fnb hi2 vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3b_np fnb lo2 vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
clb_p outpb 0 1.1p
clb_n outnb 0 1.1p

* operating point of the switched circuits
* inductors of 1 TH hold the outputs at vcm, cmc at vbn, the summing nodes at the outputs and the
* icmfb input at its output in dc, as the last ph1 leaves them, and are open at every analysed frequency.
* the one on the icmfb input is 1 PH, because that loop has more gain.
lfa_op outpa vcm 1e12
lfa_on outna vcm 1e12
lfa_xp xpa outna 1e12
lfa_xn xna outpa 1e12
lfa_cmc xa.cmc vbn 1e12
lfa_inv xa.xicmfb_inv icma 1e15
lfb_op outpb vcm 1e12
lfb_on outnb vcm 1e12
lfb_cmc xb.cmc vbn 1e12

* loop injection: Middlebrook at the ota inputs and at ICM, shunt current at the outputs and CMC,
* and at the icmfb input and ICM for its autozero loop
vja_p gpa xpa dc 0 ac 0
vja_n gna xna dc 0 ac 0
ija_p 0 gpa dc 0 ac 0
ija_n 0 gna dc 0 ac 0
vjb_p gpb xpb dc 0 ac 0
vjb_n gnb xnb dc 0 ac 0
ijb_p 0 gpb dc 0 ac 0
ijb_n 0 gnb dc 0 ac 0
vji icmba icma dc 0 ac 0
iji 0 icmba dc 0 ac 0
ijo_p 0 outpa dc 0 ac 0
ijo_n 0 outna dc 0 ac 0
ijc 0 xa.cmc dc 0 ac 0
ijz 0 xb.xicmfb_inv dc 0 ac 0
ijm 0 icmb dc 0 ac 0

* booster loops of the charge-transfer core, broken by Middlebrook's injection at each cascode gate: the cascode
* fingers' gates are NET_cut, split off the booster output NET by benches/stability.py, so this deck runs only
* through that script. The autozero core's gates are joined again.
vjg_pn xa.xota_pgaten_cut xa.xota_pgaten dc 0 ac 0
ijg_pn 0 xa.xota_pgaten_cut dc 0 ac 0
vjg_pp xa.xota_pgatep_cut xa.xota_pgatep dc 0 ac 0
ijg_pp 0 xa.xota_pgatep_cut dc 0 ac 0
vjg_nn xa.xota_ngaten_cut xa.xota_ngaten dc 0 ac 0
ijg_nn 0 xa.xota_ngaten_cut dc 0 ac 0
vjg_np xa.xota_ngatep_cut xa.xota_ngatep dc 0 ac 0
ijg_np 0 xa.xota_ngatep_cut dc 0 ac 0
vkb_pn xb.xota_pgaten_cut xb.xota_pgaten 0
vkb_pp xb.xota_pgatep_cut xb.xota_pgatep 0
vkb_nn xb.xota_ngaten_cut xb.xota_ngaten 0
vkb_np xb.xota_ngatep_cut xb.xota_ngatep 0

.control
set num_threads=1
op

* run 1: series voltages
alter @vja_p[acmag]=0.5
alter @vja_n[acmag]=0.5
alter @vja_n[acphase]=180
alter @vjb_p[acmag]=0.5
alter @vjb_n[acmag]=0.5
alter @vjb_n[acphase]=180
ac dec 20 10 1g
set volts = $curplot

* run 2: shunt currents at the same points
alter @vja_p[acmag]=0
alter @vja_n[acmag]=0
alter @vjb_p[acmag]=0
alter @vjb_n[acmag]=0
alter @ija_p[acmag]=0.5
alter @ija_n[acmag]=0.5
alter @ija_n[acphase]=180
alter @ijb_p[acmag]=0.5
alter @ijb_n[acmag]=0.5
alter @ijb_n[acphase]=180
ac dec 20 10 1g
set amps = $curplot
alter @ija_p[acmag]=0
alter @ija_n[acmag]=0
alter @ijb_p[acmag]=0
alter @ijb_n[acmag]=0

* runs 3 and 4: the icmfb loop at ICM, in runs of its own: on the extracted core a differential signal leaks
* into the tail and would read as part of this loop's return
alter @vji[acmag]=1
ac dec 20 10 1g
set volti = $curplot
alter @vji[acmag]=0
alter @iji[acmag]=1
ac dec 20 10 1g
set ampi = $curplot
alter @iji[acmag]=0

* run 5: common-mode current into the outputs
alter @ijo_p[acmag]=0.5
alter @ijo_n[acmag]=0.5
ac dec 20 10 1g
set outcm = $curplot

* run 6: current into CMC
alter @ijo_p[acmag]=0
alter @ijo_n[acmag]=0
alter @ijc[acmag]=1
ac dec 20 10 1g
set cmc = $curplot

* runs 7 and 8: icmfb autozero loop, current into its input and into ICM
alter @ijc[acmag]=0
alter @ijz[acmag]=1
ac dec 20 10 1g
set azin = $curplot
alter @ijz[acmag]=0
alter @ijm[acmag]=1
ac dec 20 10 1g
set azout = $curplot
alter @ijm[acmag]=0

* runs 9 to 16: each booster loop, series voltage and shunt current at its cascode gate
alter @vjg_pn[acmag]=1
ac dec 20 10 1g
set volts_pn = $curplot
alter @vjg_pn[acmag]=0
alter @ijg_pn[acmag]=1
ac dec 20 10 1g
set amps_pn = $curplot
alter @ijg_pn[acmag]=0
alter @vjg_pp[acmag]=1
ac dec 20 10 1g
set volts_pp = $curplot
alter @vjg_pp[acmag]=0
alter @ijg_pp[acmag]=1
ac dec 20 10 1g
set amps_pp = $curplot
alter @ijg_pp[acmag]=0
alter @vjg_nn[acmag]=1
ac dec 20 10 1g
set volts_nn = $curplot
alter @vjg_nn[acmag]=0
alter @ijg_nn[acmag]=1
ac dec 20 10 1g
set amps_nn = $curplot
alter @ijg_nn[acmag]=0
alter @vjg_np[acmag]=1
ac dec 20 10 1g
set volts_np = $curplot
alter @vjg_np[acmag]=0
alter @ijg_np[acmag]=1
ac dec 20 10 1g
set amps_np = $curplot
alter @ijg_np[acmag]=0

* readouts of each break, combined into loop gains and margins by the bench's post
let tva = -({$volts}.v(xpa)-{$volts}.v(xna))/({$volts}.v(gpa)-{$volts}.v(gna))
let iaa = -({$amps}.i(vja_p)-{$amps}.i(vja_n))
let tvb = -({$volts}.v(xpb)-{$volts}.v(xnb))/({$volts}.v(gpb)-{$volts}.v(gnb))
let iab = -({$amps}.i(vjb_p)-{$amps}.i(vjb_n))
let tvi = -{$volti}.v(icma)/{$volti}.v(icmba)
let iai = -{$ampi}.i(vji)
let cm_back = {$outcm}.v(xa.cmc)/(({$outcm}.v(outpa)+{$outcm}.v(outna))/2)
let cm_forward = (({$cmc}.v(outpa)+{$cmc}.v(outna))/2)/{$cmc}.v(xa.cmc)
let az_forward = {$azin}.v(icmb)/{$azin}.v(xb.xicmfb_inv)
let az_back = {$azout}.v(xb.xicmfb_inv)/{$azout}.v(icmb)
let tvpn = -{$volts_pn}.v(xa.xota_pgaten)/{$volts_pn}.v(xa.xota_pgaten_cut)
let iapn = -{$amps_pn}.i(vjg_pn)
let tvpp = -{$volts_pp}.v(xa.xota_pgatep)/{$volts_pp}.v(xa.xota_pgatep_cut)
let iapp = -{$amps_pp}.i(vjg_pp)
let tvnn = -{$volts_nn}.v(xa.xota_ngaten)/{$volts_nn}.v(xa.xota_ngaten_cut)
let iann = -{$amps_nn}.i(vjg_nn)
let tvnp = -{$volts_np}.v(xa.xota_ngatep)/{$volts_np}.v(xa.xota_ngatep_cut)
let ianp = -{$amps_np}.i(vjg_np)
set wr_singlescale
set wr_vecnames
wrdata loops.txt tva iaa tvb iab tvi iai cm_back cm_forward az_forward az_back tvpn iapn tvpp iapp tvnn iann tvnp ianp
.endc
.end
