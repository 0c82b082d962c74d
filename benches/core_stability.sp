Stelric ota_core differential loop stability in charge transfer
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

* static phase levels of PH2 through the host impedance
vhi his 0 {vdd}
vlo los 0 0
rhi his hi 100
rlo los lo 100

* bias lines from the bias block's schematic, as the macro takes them; the block is not drawn
.include ../build/xschem/bias.spice
xbias vdd 0 pd vbn vbp vcn vcp brdy vns vps bias

* core with its charge-transfer network and loads
xa vdd 0 gp gn outp outn icm vcm vbn vbp vcn vcp vns vps lo hi lo hi hi lo lo hi ota_core
cs_p xp vex 2p
cs_n xn vex 2p
xr_p xp 0 sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xr_n xn 0 sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46 MF=1
xi_p1 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p2 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p3 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p4 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p5 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p6 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p7 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p8 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p9 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p10 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p11 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_p12 xp icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n1 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n2 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n3 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n4 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n5 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n6 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n7 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n8 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n9 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n10 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n11 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xi_n12 xn icm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
cp_p xp 0 1.3p
cp_n xn 0 1.3p
xf_p xp fp sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xf_n xn fn sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
xs1_pn xp lo outn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_pp xp hi outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs1_nn xn lo outp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_np xn hi outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2_pn fp hi outn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_pp fp lo outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs2_nn fn hi outp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_np fn lo outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cl_p outp 0 1.1p
cl_n outn 0 1.1p

* operating point as the last PH1 leaves it
* inductors of 1 TH hold the outputs at vcm, cmc at vbn and the summing nodes at the outputs in dc, and are
* open at every analysed frequency; the one on the icmfb input is 1 PH, because that loop has more gain.
* the icmfb input is the extracted core's net xicmfb_inv, since the drawn core is flat.
lf_op outp vcm 1e12
lf_on outn vcm 1e12
lf_xp xp outn 1e12
lf_xn xn outp 1e12
lf_cmc xa.cmc vbn 1e12
lf_inv xa.xicmfb_inv icm 1e15

* middlebrook injection at the ota inputs
vj_p gp xp dc 0 ac 0
vj_n gn xn dc 0 ac 0
ij_p 0 gp dc 0 ac 0
ij_n 0 gn dc 0 ac 0

.control
set num_threads=1
op

* series voltages
alter @vj_p[acmag]=0.5
alter @vj_n[acmag]=0.5
alter @vj_n[acphase]=180
ac dec 20 10 1g
set volts = $curplot

* shunt currents at the same break
alter @vj_p[acmag]=0
alter @vj_n[acmag]=0
alter @ij_p[acmag]=0.5
alter @ij_n[acmag]=0.5
alter @ij_n[acphase]=180
ac dec 20 10 1g

* loop gain and its margin at the first fall through unity
let voltage_ratio = -({$volts}.v(xp)-{$volts}.v(xn))/({$volts}.v(gp)-{$volts}.v(gn))
let returned = -(i(vj_p)-i(vj_n))
let current_ratio = -returned/(returned+1)
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac fc_hz when loop_mag=1 fall=1
meas ac phase_low find loop_phase at=1e3
meas ac phase_fc find loop_phase at=fc_hz
let margin = 180+phase_fc

* no margin is printed unless the loop is negative feedback at 1 kHz
if phase_low > -100
  if phase_low < 45
    echo pm_deg = $&margin
  end
end
.endc
.end
