v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 660 100 660 {}
L 4 -100 -20 -100 660 {}
L 4 100 -20 100 660 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TAIL dir=in}
L 4 -120 80 -100 80 {}
T {TAIL} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ICM dir=out}
L 4 -120 120 -100 120 {}
T {ICM} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VBN dir=in}
L 4 -120 160 -100 160 {}
T {VBN} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VBP dir=in}
L 4 -120 200 -100 200 {}
T {VBP} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=VCN dir=in}
L 4 -120 240 -100 240 {}
T {VCN} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=VCP dir=in}
L 4 -120 280 -100 280 {}
T {VCP} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=P1E dir=in}
L 4 -120 320 -100 320 {}
T {P1E} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=P1EB dir=in}
L 4 -120 360 -100 360 {}
T {P1EB} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=P1 dir=in}
L 4 -120 400 -100 400 {}
T {P1} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=P1B dir=in}
L 4 -120 440 -100 440 {}
T {P1B} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=P2 dir=in}
L 4 -120 480 -100 480 {}
T {P2} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=P2B dir=in}
L 4 -120 520 -100 520 {}
T {P2B} -95 514 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=HOLD dir=in}
L 4 -120 560 -100 560 {}
T {HOLD} -95 554 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=HOLDB dir=in}
L 4 -120 600 -100 600 {}
T {HOLDB} -95 594 0 0 0.2 0.2 {}
T {@symname} -40 665 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
