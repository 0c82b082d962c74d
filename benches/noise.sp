stelric input-referred noise per sample, an estimate from .noise in each phase plus kT/C
.include ../netlist/stelric.spice
.include ../netlist/ota_core.spice
.param vdd=1.8 vex=0.8 dcap=200f
.option reltol=1e-4
.csparam supply = {vdd}

vvdd vdd 0 {vdd}
vvex vexs 0 {vex} ac 1
rvex vexs vex 50
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 200
vpd pd 0 0

* the sequencer is left out and hold is driven low, because a co-simulated sequencer lives for one
* analysis of a process and this deck runs many
vhold hold 0 0

* static phases, autozero first
vph1 ph1 0 {vdd}
vph1e ph1e 0 {vdd}
vph2 ph2 0 0

csp exc inp {2p + dcap}
csn exc inn {2p - dcap}
cpp inp 0 1p
cpn inn 0 1p
cpe exc 0 1p
clp outp 0 1p
cln outn 0 1p

xdut vdd 0 pd ph1 ph1e ph2 hold vex vcm inp inn exc outp outn brdy stelric_core

* nodes that only capacitors define get noiseless dc holds; 1 gohm keeps their poles below 1 khz
vcmc cmcs 0 {vdd/3}
rcmc cmcs xdut.xcore.cmc 1g noisy=0
vinv invs 0 {vdd/2}
rinv invs xdut.xcore.xicmfb_inv 1g noisy=0
rxp vcm inp 1g noisy=0
rxn vcm inn 1g noisy=0

* replica of one feedback capacitor
xrf1 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf2 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf3 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf4 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
xrf5 rep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
vrep rep 0 dc 0 ac 1

* differential test current into the outputs, on only for the noise gain. In ph2 each summing node sees the
* opposite output through cf alone, so the output over the summing node is -(csum + cf) / cf
iinp 0 outp dc 0 ac 0
iinn outn 0 dc 0 ac 0

.control
* cmfb control found by bisection, so the output common mode sits at vcm as the loop would hold it
set lo = 0
set hi = "$&supply"
let count = 0
while count < 30
  let x = ($lo + $hi) / 2
  alter vcmc dc = x
  op
  if (v(outp) + v(outn)) / 2 > v(vcm)
    set lo = "$&x"
  else
    set hi = "$&x"
  end
  let count = count + 1
end
let inv_hold = v(xdut.xcore.xicmfb_inv)
let ph1_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
print ph1_cm_error_mv
set inv_value = "$&inv_hold"

* noise frozen on the summing nodes and on the feedback plates when ph1 ends, 1/f below 10 khz left to cds
noise v(inp, inn) vvex dec 20 10k 10g
let summing_v2 = onoise_total^2
set summing_value = "$&summing_v2"
noise v(xdut.fp, xdut.fn) vvex dec 20 10k 10g
let plate_v2 = onoise_total^2
set plate_value = "$&plate_v2"

* charge transfer
alter vph1 dc = 0
alter vph1e dc = 0
alter vph2 dc = $&supply
alter vinv dc = $inv_value
set lo = 0
set hi = "$&supply"
let count = 0
while count < 30
  let x = ($lo + $hi) / 2
  alter vcmc dc = x
  op
  if (v(outp) + v(outn)) / 2 > v(vcm)
    set lo = "$&x"
  else
    set hi = "$&x"
  end
  let count = count + 1
end
let ph2_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
print ph2_cm_error_mv
noise v(outp, outn) vvex dec 20 10k 10g
let transfer_v2 = onoise_total^2
set transfer_value = "$&transfer_v2"

* noise gain and cf in one ac point, 100 khz being far above the 1 gohm holds and below the loop's crossover
alter vvex acmag = 0
alter iinp acmag = 1
alter iinn acmag = 1
ac lin 1 100k 100k
let cf = -imag(i(vrep)) / (2 * pi * 1e5)
let noise_gain = -real(v(outp, outn) / v(inp, inn))
let transfer_v2 = $transfer_value
let summing_v2 = $summing_value
let plate_v2 = $plate_value
set wr_singlescale
set wr_vecnames
wrdata noise.txt transfer_v2 summing_v2 plate_v2 cf noise_gain
.endc
.end
