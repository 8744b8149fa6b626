v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {patro_pass: hv PMOS pass device} -200 -260 0 0 0.5 0.5 {}
N -100 -120 200 -120 {lab=vin}
N 20 -120 20 -30 {lab=vin}
N 20 -30 20 0 {lab=vin}
C {iopin.sym} -100 -120 0 1 {name=p0 lab=vin}
C {ipin.sym} -100 0 0 0 {name=p1 lab=vg}
N -100 0 -20 0 {lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.5u w=1380u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
T {150 fingers of 9.2 um, gate swing about 0.35 V from 1 to 10 mA at tt;
L 0.5 for VGS 3.3 V} 50 -20 0 0 0.15 0.15 {}
N 20 30 20 120 {lab=vout}
N 20 120 200 120 {lab=vout}
C {iopin.sym} 200 120 0 0 {name=p2 lab=vout}
