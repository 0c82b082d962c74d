stelric power-down current, sequencer as kit cells on transistors
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.include ../build/rtl/sequencer_cells.spice
.include frontend.spice
.param vdd=1.8 vex=0.8
.option reltol=1e-4 method=gear

* the host holds pd high and its phases low in power-down
vvdd vdd 0 {vdd}
vvex vexs 0 {vex}
vvcm vcms 0 {vdd/2}
vpd pd 0 {vdd}
vph1 ph1 0 0
vph1e ph1e 0 0
vph2 ph2 0 0
xfe vdd 0 pd ph1 ph1e ph2 vexs vcms outp outn valid frontend dcap=200f

* a transient, since a failed operating point would silently become one
.tran 10n 20u 0 50n
.meas tran ivdd avg i(vvdd) from=10u to=20u
.meas tran ivex avg i(vvex) from=10u to=20u
.meas tran ivcm avg i(vvcm) from=10u to=20u
.meas tran ipd_ua param='(abs(ivdd) + abs(ivex) + abs(ivcm)) * 1e6'
.end
