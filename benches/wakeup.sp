stelric wake-up: supply ramp, power-down entry at a sampling edge, and wake-up from zero bias
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.include frontend.spice
.param vdd=1.8 vex=0.8 tper=5u
.option reltol=1e-4 method=gear

* only one co-simulated sequencer runs in an ngspice process, so one macro goes through every case:
*   0 to 20 us     supply ramps from zero with pd held low
*   39.9005 us     pd rises 0.5 ns before a sampling edge
*   44.99 us       pd falls 10 ns before a ph1 edge
*   84.898 us      pd rises 3 ns before a sampling edge
*   90.01 us       pd falls 10 ns after a ph1 edge
vvdd vdd 0 pwl(0 0 20u {vdd})
vpd pdu 0 pwl(0 0 39.8995u 0 39.9015u 1 44.989u 1 44.991u 0 84.897u 0 84.899u 1 90.009u 1 90.011u 0)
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

.tran 2n 120.5u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vdd) v(pd) v(ph2) v(outp) v(outn) v(valid)
.endc
.end
