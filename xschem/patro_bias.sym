v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 200 -120 200 -120 -20 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vin dir=inout}
T {vin} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vdd_lo dir=inout}
T {vdd_lo} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=en dir=in}
T {en} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=en_hv dir=out}
T {en_hv} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=enb_hv dir=out}
T {enb_hv} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=rdy dir=out}
T {rdy} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=pbias dir=out}
T {pbias} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=icmp dir=out}
T {icmp} -115 154 0 0 0.2 0.2 {}
T {@symname} -110 -50 0 0 0.3 0.3 {}
T {@name} -110 -75 0 0 0.25 0.25 {}
