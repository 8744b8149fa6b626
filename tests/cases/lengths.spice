* Device lines for the length check, with two too short
.subckt lengths_case a b c vdd vss
XM1 a b c vss sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
XM2 a b c vdd sg13_hv_pmos w=2u l=500n ng=2 m=1
XM3 a b c vss sg13_hv_nmos w=1u l = 6e-7 ng=1 m=1
XM4 a b c vdd sg13_hv_pmos
+ w=4u l=0.5um ng=1 m=1
XM5 a b c vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 a b c vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; too short
* XM9 a b c vss sg13_hv_nmos w=1u l=0.1u ng=1 m=1
XM7 a b c vdd SG13_HV_PMOS W=1U L=0.4U NG=1 M=1
.ends
