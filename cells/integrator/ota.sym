v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota.sym   folded-cascode OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vcmo dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=p1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=p2 dir=in}
T {@symname} -100 -185 0 0 0.3 0.3 {}
T {@name} -100 165 0 0 0.3 0.3 {}
T {vdd} -12.5 -135 0 0 0.2 0.2 {}
T {vss} -12.5 120 0 0 0.2 0.2 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
T {vcmo} -95 -26 0 0 0.2 0.2 {}
T {ibias} -95 14 0 0 0.2 0.2 {}
T {p1} -95 54 0 0 0.2 0.2 {}
T {p2} -95 94 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
