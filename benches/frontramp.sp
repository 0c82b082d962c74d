stelric supply ramp at full scale with pd low and the phases running
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.include frontend.spice
.param vdd=1.8 vex=0.8 tper=5u dcap=250f vtop=1.62 tstop=315.5u
.option reltol=1e-4 method=gear

* the supply reaches 1.35 v in 4 us, then climbs to the 1.62 v minimum in 20 steps, one a period, and holds
* each step is taken in 1 us of ph1, because vcm follows the supply and a change during ph2 reaches the
* summing nodes through the sensor, an error of dvcm / vex whatever the supply level
* after 140 us it comes back down the top five steps and holds each for seven periods, so that a sample
* flagged valid on the way up has a settled conversion at its own supply to be judged against. the lowest
* hold, 1.5525 v, is where the first valid sample falls for a detector trip down to 1.526 v (ff_hot, -3 sigma)
vvdd vdd 0 pwl(
+ 0 0 4u 1.35 5.5u 1.35 6.5u {1.35 + 0.05 * (vtop - 1.35)}
+ 10.5u {1.35 + 0.05 * (vtop - 1.35)} 11.5u {1.35 + 0.1 * (vtop - 1.35)} 15.5u {1.35 + 0.1 * (vtop - 1.35)} 16.5u {1.35 + 0.15 * (vtop - 1.35)}
+ 20.5u {1.35 + 0.15 * (vtop - 1.35)} 21.5u {1.35 + 0.2 * (vtop - 1.35)} 25.5u {1.35 + 0.2 * (vtop - 1.35)} 26.5u {1.35 + 0.25 * (vtop - 1.35)}
+ 30.5u {1.35 + 0.25 * (vtop - 1.35)} 31.5u {1.35 + 0.3 * (vtop - 1.35)} 35.5u {1.35 + 0.3 * (vtop - 1.35)} 36.5u {1.35 + 0.35 * (vtop - 1.35)}
+ 40.5u {1.35 + 0.35 * (vtop - 1.35)} 41.5u {1.35 + 0.4 * (vtop - 1.35)} 45.5u {1.35 + 0.4 * (vtop - 1.35)} 46.5u {1.35 + 0.45 * (vtop - 1.35)}
+ 50.5u {1.35 + 0.45 * (vtop - 1.35)} 51.5u {1.35 + 0.5 * (vtop - 1.35)} 55.5u {1.35 + 0.5 * (vtop - 1.35)} 56.5u {1.35 + 0.55 * (vtop - 1.35)}
+ 60.5u {1.35 + 0.55 * (vtop - 1.35)} 61.5u {1.35 + 0.6 * (vtop - 1.35)} 65.5u {1.35 + 0.6 * (vtop - 1.35)} 66.5u {1.35 + 0.65 * (vtop - 1.35)}
+ 70.5u {1.35 + 0.65 * (vtop - 1.35)} 71.5u {1.35 + 0.7 * (vtop - 1.35)} 75.5u {1.35 + 0.7 * (vtop - 1.35)} 76.5u {1.35 + 0.75 * (vtop - 1.35)}
+ 80.5u {1.35 + 0.75 * (vtop - 1.35)} 81.5u {1.35 + 0.8 * (vtop - 1.35)} 85.5u {1.35 + 0.8 * (vtop - 1.35)} 86.5u {1.35 + 0.85 * (vtop - 1.35)}
+ 90.5u {1.35 + 0.85 * (vtop - 1.35)} 91.5u {1.35 + 0.9 * (vtop - 1.35)} 95.5u {1.35 + 0.9 * (vtop - 1.35)} 96.5u {1.35 + 0.95 * (vtop - 1.35)}
+ 100.5u {1.35 + 0.95 * (vtop - 1.35)} 101.5u {vtop}
+ 140.5u {vtop} 141.5u {1.35 + 0.95 * (vtop - 1.35)} 175.5u {1.35 + 0.95 * (vtop - 1.35)} 176.5u {1.35 + 0.9 * (vtop - 1.35)}
+ 210.5u {1.35 + 0.9 * (vtop - 1.35)} 211.5u {1.35 + 0.85 * (vtop - 1.35)} 245.5u {1.35 + 0.85 * (vtop - 1.35)} 246.5u {1.35 + 0.8 * (vtop - 1.35)}
+ 280.5u {1.35 + 0.8 * (vtop - 1.35)} 281.5u {1.35 + 0.75 * (vtop - 1.35)})
vph1 ph1u 0 pulse(0 1 0 2n 2n 2.198u {tper})
vph1e ph1eu 0 pulse(0 1 0 2n 2n 2.148u {tper})
vph2 ph2u 0 pulse(0 1 2.3u 2n 2n 2.598u {tper})

* the host's logic levels and vcm follow its supply, and pd stays low
* vex is the host's reference, so it holds 0.8 v and the settled output does not move with the ramp
vpd pd 0 0
bph1 ph1 0 v = v(ph1u) * v(vdd)
bph1e ph1e 0 v = v(ph1eu) * v(vdd)
bph2 ph2 0 v = v(ph2u) * v(vdd)
vvex vexs 0 {vex}
bvcm vcms 0 v = v(vdd) / 2

xfe vdd 0 pd ph1 ph1e ph2 vexs vcms outp outn valid frontend dcap={dcap}

* replica of one feedback capacitor, and dc as a voltage, for the conversion error
xrf1 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf2 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf3 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf4 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf5 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
vrep rep 0 pwl(0 0 {tstop} 4)
vdc dcf 0 {dcap}

.save v(vdd) v(ph2) v(outp) v(outn) v(valid) v(vexs) v(dcf) v(rep) i(vrep)
.tran 2n {tstop} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(ph2) v(outp) v(outn) v(valid) v(vexs) v(dcf) v(rep) i(vrep)
.endc
.end
