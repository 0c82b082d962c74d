stelric offset at rest, sensor equal to the reference
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../netlist/sequencer_cosim.spice
.param vdd=1.8 vex=0.8 dcap=0 tper=5u tstop=28u
.option reltol=1e-4 method=gear
.include frontend.spice
.include host.spice
.end
