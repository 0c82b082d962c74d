stelric operating points of the ota's stacked devices at full scale
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.include frontend.spice
.param vdd=1.8 vex=0.8 dcap=250f tper=5u
.option reltol=1e-4 method=gear

vvdd vdd 0 {vdd}
vvex vexs 0 {vex}
vvcm vcms 0 {vdd/2}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vph1 ph1 0 pulse(0 {vdd} 0 2n 2n 2.198u {tper})
vph1e ph1e 0 pulse(0 {vdd} 0 2n 2n 2.148u {tper})
vph2 ph2 0 pulse(0 {vdd} 2.3u 2n 2n 2.598u {tper})

xfe vdd 0 pd ph1 ph1e ph2 vexs vcms outp outn valid frontend dcap={dcap}
.end
