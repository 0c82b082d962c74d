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
L 4 -100 420 100 420 {}
L 4 -100 -20 -100 420 {}
L 4 100 -20 100 420 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=PD dir=in}
L 4 -120 80 -100 80 {}
T {PD} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VBN dir=out}
L 4 -120 120 -100 120 {}
T {VBN} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VBP dir=out}
L 4 -120 160 -100 160 {}
T {VBP} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VCN dir=out}
L 4 -120 200 -100 200 {}
T {VCN} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=VCP dir=out}
L 4 -120 240 -100 240 {}
T {VCP} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=BRDY dir=out}
L 4 -120 280 -100 280 {}
T {BRDY} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=VNS dir=out}
L 4 -120 320 -100 320 {}
T {VNS} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=VPS dir=out}
L 4 -120 360 -100 360 {}
T {VPS} -95 354 0 0 0.2 0.2 {}
T {@symname} -40 425 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
