* one macro converting from power-down, for the conversion and offset benches
* needs .param vdd, vex, dcap, tper, tstop

* sensor rest capacitance a side, which a row may set
.param c0=2p

vvdd vdd 0 {vdd}
vvex vexs 0 {vex}
vvcm vcms 0 {vdd/2}

* power-down falls at 1 us
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* phases, with the last ph2 held 10 us so a settled value comes from the same run
vph1 ph1 0 pulse(0 {vdd} 0 2n 2n 2.198u {tper} 6)
vph1e ph1e 0 pulse(0 {vdd} 0 2n 2n 2.148u {tper} 6)
vph2a ph2a 0 pulse(0 {vdd} 2.3u 2n 2n 2.598u {tper} 5)
vph2b ph2 ph2a pulse(0 {vdd} 27.3u 2n 2n 10u 100u 1)

xfe vdd 0 pd ph1 ph1e ph2 vexs vcms outp outn valid frontend dcap={dcap} c0={c0}

* replica of one feedback capacitor, ramped at 0.1 v/us
xrf1 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf2 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf3 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf4 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf5 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
vrep rep 0 pwl(0 0 40u 4)

.tran 2n {tstop} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(vexs) v(vcms) v(ph1e) v(ph2) v(outp) v(outn) v(xfe.inp) v(xfe.inn) v(xfe.xdut.xana.icm) v(valid) v(rep) i(vvdd) i(vvex) i(vvcm) i(vrep)
.endc
