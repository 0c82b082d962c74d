stelric wake-up: supply ramp, power-down entry at a sampling edge, and wake-up at the worst phases of bias ready
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.include frontend.spice
.param vdd=1.8 vex=0.8 tper=5u
.option reltol=1e-4 method=gear

* only one co-simulated sequencer runs in an ngspice process, so one macro goes through every case:
*   0 to 20 us     supply ramps from zero with pd held low
*   39.9005 us     pd rises 0.5 ns before a sampling edge
*   47.9005 us     pd falls, and the delay to bias ready is timed
*   85, 115 us     bias ready rises 10 ns after and 10 ns before a ph1 rising edge
*   145, 175 us    the same at 40 ns
*   199.898 us     pd rises 3 ns before a sampling edge, falls 8 us later and stays low
* every stretch of pd high lasts 8 us, because the delay of bias ready depends on how long the bias
* was off. The falls at 85 to 175 us are placed by the delay timed at 47.9 us, so they meet the worst
* phases at any corner, and the last wake runs on for 12 valid periods as the settled reference.

* delay of bias ready after the timed fall, 1 ua into 1 pf
bdelay 0 delay i = 1u * u(time - 47.9005u) * u(57.9005u - time) * u(v(vdd) / 2 - v(xfe.xdut.brdy))
cdelay delay 0 1p
rdelay delay 0 1t

bpdu pdu 0 v =
+ min(max((time - 39.9005u) / 2n + 0.5, 0), 1)
+ - min(max((time - 47.9005u) / 2n + 0.5, 0), 1)
+ + min(max((time - (85u + 10n - v(delay) * 1e-6) + 8u) / 2n + 0.5, 0), 1)
+ - min(max((time - (85u + 10n - v(delay) * 1e-6)) / 2n + 0.5, 0), 1)
+ + min(max((time - (115u - 10n - v(delay) * 1e-6) + 8u) / 2n + 0.5, 0), 1)
+ - min(max((time - (115u - 10n - v(delay) * 1e-6)) / 2n + 0.5, 0), 1)
+ + min(max((time - (145u + 40n - v(delay) * 1e-6) + 8u) / 2n + 0.5, 0), 1)
+ - min(max((time - (145u + 40n - v(delay) * 1e-6)) / 2n + 0.5, 0), 1)
+ + min(max((time - (175u - 40n - v(delay) * 1e-6) + 8u) / 2n + 0.5, 0), 1)
+ - min(max((time - (175u - 40n - v(delay) * 1e-6)) / 2n + 0.5, 0), 1)
+ + min(max((time - 199.898u) / 2n + 0.5, 0), 1)
+ - min(max((time - 207.898u) / 2n + 0.5, 0), 1)

vvdd vdd 0 pwl(0 0 20u {vdd})
vph1 ph1u 0 pulse(0 1 0 2n 2n 2.198u {tper})
vph1e ph1eu 0 pulse(0 1 0 2n 2n 2.148u {tper})
vph2 ph2u 0 pulse(0 1 2.3u 2n 2n 2.598u {tper})

* the host's levels follow its supply
bpd pd 0 v = v(pdu) * v(vdd)
bph1 ph1 0 v = v(ph1u) * v(vdd)
bph1e ph1e 0 v = v(ph1eu) * v(vdd)
bph2 ph2 0 v = v(ph2u) * v(vdd)
bvex vexs 0 v = {vex} * v(vdd) / {vdd}
bvcm vcms 0 v = v(vdd) / 2

xfe vdd 0 pd ph1 ph1e ph2 vexs vcms outp outn valid frontend dcap=200f

.tran 2n 290.5u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(pd) v(ph1) v(ph2) v(outp) v(outn) v(valid) v(xfe.xdut.brdy)
.endc
.end
