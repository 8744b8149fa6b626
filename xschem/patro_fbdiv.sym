v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 140 -120 140 -120 -20 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vout dir=inout}
T {vout} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=fb dir=out}
T {fb} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=pg dir=out}
T {pg} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=sel dir=in}
T {sel} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=en_hv dir=in}
T {en_hv} -115 94 0 0 0.2 0.2 {}
T {@symname} -110 -50 0 0 0.3 0.3 {}
T {@name} -110 -75 0 0 0.25 0.25 {}
