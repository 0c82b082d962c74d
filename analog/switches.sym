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
L 4 -100 1020 100 1020 {}
L 4 -100 -20 -100 1020 {}
L 4 100 -20 100 1020 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=PD dir=in}
L 4 -120 80 -100 80 {}
T {PD} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PH1 dir=in}
L 4 -120 120 -100 120 {}
T {PH1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=PH1E dir=in}
L 4 -120 160 -100 160 {}
T {PH1E} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=PH2 dir=in}
L 4 -120 200 -100 200 {}
T {PH2} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=HOLD dir=in}
L 4 -120 240 -100 240 {}
T {HOLD} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=VEX dir=in}
L 4 -120 280 -100 280 {}
T {VEX} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=VCM dir=in}
L 4 -120 320 -100 320 {}
T {VCM} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=XP dir=inout}
L 4 -120 360 -100 360 {}
T {XP} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=XN dir=inout}
L 4 -120 400 -100 400 {}
T {XN} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=FP dir=inout}
L 4 -120 440 -100 440 {}
T {FP} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=FN dir=inout}
L 4 -120 480 -100 480 {}
T {FN} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=OUTP dir=inout}
L 4 -120 520 -100 520 {}
T {OUTP} -95 514 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=OUTN dir=inout}
L 4 -120 560 -100 560 {}
T {OUTN} -95 554 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=EXC dir=out}
L 4 -120 600 -100 600 {}
T {EXC} -95 594 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=EXR dir=out}
L 4 -120 640 -100 640 {}
T {EXR} -95 634 0 0 0.2 0.2 {}
B 5 -122.5 677.5 -117.5 682.5 {name=P1 dir=out}
L 4 -120 680 -100 680 {}
T {P1} -95 674 0 0 0.2 0.2 {}
B 5 -122.5 717.5 -117.5 722.5 {name=P1B dir=out}
L 4 -120 720 -100 720 {}
T {P1B} -95 714 0 0 0.2 0.2 {}
B 5 -122.5 757.5 -117.5 762.5 {name=P1E dir=out}
L 4 -120 760 -100 760 {}
T {P1E} -95 754 0 0 0.2 0.2 {}
B 5 -122.5 797.5 -117.5 802.5 {name=P1EB dir=out}
L 4 -120 800 -100 800 {}
T {P1EB} -95 794 0 0 0.2 0.2 {}
B 5 -122.5 837.5 -117.5 842.5 {name=P2 dir=out}
L 4 -120 840 -100 840 {}
T {P2} -95 834 0 0 0.2 0.2 {}
B 5 -122.5 877.5 -117.5 882.5 {name=P2B dir=out}
L 4 -120 880 -100 880 {}
T {P2B} -95 874 0 0 0.2 0.2 {}
B 5 -122.5 917.5 -117.5 922.5 {name=HOLDB dir=out}
L 4 -120 920 -100 920 {}
T {HOLDB} -95 914 0 0 0.2 0.2 {}
B 5 -122.5 957.5 -117.5 962.5 {name=PDD dir=out}
L 4 -120 960 -100 960 {}
T {PDD} -95 954 0 0 0.2 0.2 {}
T {@symname} -40 1025 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
