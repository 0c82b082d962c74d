stelric conversion at full scale, dc = +250 ff
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.param vdd=1.8 vex=0.8 dcap=250f tper=5u tstop=37.4u
.option reltol=1e-4 method=gear
.include frontend.spice
.include host.spice
.end
