v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 80 -120 80 -120 -20 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vin dir=inout}
T {vin} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vg dir=in}
T {vg} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vout dir=inout}
T {vout} -115 34 0 0 0.2 0.2 {}
T {@symname} -110 -50 0 0 0.3 0.3 {}
T {@name} -110 -75 0 0 0.25 0.25 {}
