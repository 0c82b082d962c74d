* one stelric macro as the host sees it: the sensor with its wiring, the next stage's
* sampling capacitors, and the host's source impedances on every input

.subckt frontend vdd vss pds ph1s ph1es ph2s vexs vcms outp outn valid params: dcap=200f c0=2p
rpd pds pd 100
rph1 ph1s ph1 100
rph1e ph1es ph1e 100
rph2 ph2s ph2 100
rvex vexs vex 50
rvcm vcms vcm 200

csp exc inp {c0 + dcap}
csn exc inn {c0 - dcap}
cpp inp vss 1p
cpn inn vss 1p
cpe exc vss 1p
clp outp vss 1p
cln outn vss 1p

xdut vdd vss pd ph1 ph1e ph2 vex vcm inp inn exc outp outn valid stelric
.ends
