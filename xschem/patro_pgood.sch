v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {patro_pgood: PMOS-input comparator, pgood gated by en on vdd_lo} -300 -900 0 0 0.5 0.5 {}
T {pg is compared with vref. Stage 1 (MPIN against MPREF into MNDIODE/MNOUT) drives the gain stage n2, which is held low
until rdy. The NAND of n2, rdy and en_hv makes sel on vin (sel moves the divider tap, which is the hysteresis).
The vdd_lo NAND with en makes pgood, so pgood is low whenever en is low or vin is absent.} -300 -850 0 0 0.2 0.2 {}
N -100 -600 2700 -600 {lab=vin}
N -100 600 3800 600 {lab=vss}
N 2800 -700 3400 -700 {lab=vdd_lo}
C {iopin.sym} -100 -600 0 1 {name=p0 lab=vin}
C {iopin.sym} -100 600 0 1 {name=p1 lab=vss}
C {iopin.sym} 2800 -700 0 1 {name=p2 lab=vdd_lo}
C {ipin.sym} -260 -400 0 0 {name=p3 lab=en}
C {ipin.sym} -260 -360 0 0 {name=p4 lab=pg}
C {ipin.sym} -260 -320 0 0 {name=p5 lab=vref}
C {iopin.sym} -260 -280 0 1 {name=p6 lab=icmp}
C {ipin.sym} -260 -240 0 0 {name=p7 lab=en_hv}
C {ipin.sym} -260 -200 0 0 {name=p8 lab=enb_hv}
C {ipin.sym} -260 -160 0 0 {name=p9 lab=rdy}
C {opin.sym} -200 -120 0 0 {name=p10 lab=sel}
C {opin.sym} -200 -80 0 0 {name=p11 lab=pgood}

T {bias from the icmp sink} -20 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MPDIODE l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -600 20 -550 {}
C {lab_pin.sym} 20 -520 0 1 {name=l1 lab=vin}
N -20 -520 -20 -460 {lab=icmp}
N -20 -460 20 -460 {lab=icmp}
N 20 -490 20 -400 {lab=icmp}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=icmp}
T {takes the 2 uA icmp sink} 30 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -520 0 0 {name=MPOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -600 220 -550 {}
C {lab_pin.sym} 180 -520 0 0 {name=l3 lab=en_hv}
C {lab_pin.sym} 220 -520 0 1 {name=l4 lab=vin}
N 220 -490 220 -430 {lab=icmp}
N 220 -430 20 -430 {lab=icmp}
T {ties the mirror gate
to vin in power-down} 230 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -520 0 0 {name=MPTAIL l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -600 420 -550 {}
C {lab_pin.sym} 380 -520 0 0 {name=l5 lab=icmp}
C {lab_pin.sym} 420 -520 0 1 {name=l6 lab=vin}
T {1:1, 2 uA tail} 430 -510 0 0 0.12 0.12 {}
N 420 -490 420 -400 {lab=tail}
N 420 -400 820 -400 {lab=tail}
C {lab_pin.sym} 420 -400 0 0 {name=l7 lab=tail}

T {input filter} 560 -640 0 0 0.25 0.25 {}
T {The tap switches move about 10 fC onto pg when sel swings, which pulled pg
15 to 35 mV under vref for a few ns while the comparator was deciding.
About 310 kOhm ahead of the gate filters that spike; a capacitor on pg
would load the divider near fb and cost 6 deg of loop phase margin.} 560 -620 0 0 0.12 0.12 {}
C {lab_pin.sym} 600 -530 0 0 {name=l8 lab=pg}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RPG1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -470 600 -450 {lab=pgr1}
C {sg13g2_pr/rppd.sym} 600 -420 0 0 {name=RPG2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -390 600 -370 {lab=pgr2}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=RPG3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -310 600 -290 {lab=pgr3}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=RPG4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -230 600 -210 {lab=pgr4}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=RPG5 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -150 600 -130 {lab=pgr5}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RPG6 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
T {52 kOhm each,
no DC current} 610 -90 0 0 0.12 0.12 {}
N 600 -70 700 -70 {lab=pgf}
N 700 -70 700 -300 {lab=pgf}
N 700 -300 780 -300 {lab=pgf}
C {lab_pin.sym} 700 -70 0 1 {name=l9 lab=pgf}

T {input pair and mirror load, pg on the output side} 760 -480 0 0 0.25 0.25 {}
N 820 -400 820 -330 {lab=tail}
N 820 -400 1020 -400 {lab=tail}
N 1020 -400 1020 -330 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPIN l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -300 0 1 {name=l10 lab=tail}
T {100 um2 for offset,
moderate inversion at 1 uA} 830 -290 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPREF l=5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 1020 -300 0 1 {name=l12 lab=tail}
T {matches MPIN} 1030 -290 0 0 0.12 0.12 {}
N 820 -270 820 -30 {lab=out1}
C {lab_pin.sym} 820 -150 0 1 {name=l13 lab=out1}
N 1020 -270 1020 -30 {lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNOUT l=20u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=vss}
T {matches MNDIODE} 830 20 0 0 0.12 0.12 {}
N 820 30 820 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNDIODE l=20u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 0 980 -60 {lab=mirror}
N 980 -60 1020 -60 {lab=mirror}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l17 lab=mirror}
T {60 um2, strong inversion
so its offset weighs little} 1030 20 0 0 0.12 0.12 {}
N 1020 30 1020 600 {}

T {gain stage, n2 high when pg is above vref} 1160 -680 0 0 0.25 0.25 {}
T {Its pull-up copies a quarter of the vref-side current, so n2 cannot
rise at wake-up before stage 1 conducts and out1 has gone high.} 1160 -660 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -520 0 0 {name=MPCOPY l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -600 1220 -550 {}
C {lab_pin.sym} 1220 -520 0 1 {name=l18 lab=vin}
N 1180 -520 1180 -460 {lab=pcopy}
N 1180 -460 1220 -460 {lab=pcopy}
T {diode for the pull-up} 1230 -510 0 0 0.12 0.12 {}
N 1220 -490 1220 -30 {lab=pcopy}
C {lab_pin.sym} 1220 -300 0 1 {name=l19 lab=pcopy}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNCOPY l=20u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 1220 0 0 1 {name=l21 lab=vss}
T {1:4 copy of MNDIODE} 1230 20 0 0 0.12 0.12 {}
N 1220 30 1220 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -520 0 0 {name=MPLOAD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -600 1420 -550 {}
C {lab_pin.sym} 1380 -520 0 0 {name=l22 lab=pcopy}
C {lab_pin.sym} 1420 -520 0 1 {name=l23 lab=vin}
T {1:1, 0.25 uA at balance} 1430 -510 0 0 0.12 0.12 {}
N 1420 -490 1420 -30 {lab=n2}
C {lab_pin.sym} 1420 -300 0 1 {name=l24 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNGAIN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l25 lab=out1}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vss}
T {small gate on out1 for speed; its
offset divides by the stage-1 gain} 1430 20 0 0 0.12 0.12 {}
N 1420 30 1420 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNHOLD l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=rdyb}
C {lab_pin.sym} 1620 0 0 1 {name=l29 lab=vss}
T {holds n2 low in power-down
and until rdy} 1630 20 0 0 0.12 0.12 {}
N 1620 30 1620 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -520 0 0 {name=MPRDYB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 -600 1820 -550 {}
C {lab_pin.sym} 1780 -520 0 0 {name=l30 lab=rdy}
C {lab_pin.sym} 1820 -520 0 1 {name=l31 lab=vin}
T {minimum logic} 1830 -510 0 0 0.12 0.12 {}
N 1780 -520 1780 -300 {lab=rdy}
N 1820 -490 1820 -330 {lab=rdyb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MNRDYB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l32 lab=rdyb}
C {lab_pin.sym} 1820 -300 0 1 {name=l33 lab=vss}
T {minimum logic} 1830 -280 0 0 0.12 0.12 {}
N 1820 -270 1820 600 {}

T {good = n2 and rdy and en_hv, on vin} 1960 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -520 0 0 {name=MPNAND1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -600 2020 -550 {}
C {lab_pin.sym} 1980 -520 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 2020 -520 0 1 {name=l35 lab=vin}
T {long, limits crowbar
while n2 crosses} 2030 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -520 0 0 {name=MPNAND2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2220 -600 2220 -550 {}
C {lab_pin.sym} 2180 -520 0 0 {name=l36 lab=rdy}
C {lab_pin.sym} 2220 -520 0 1 {name=l37 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -520 0 0 {name=MPNAND3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -600 2420 -550 {}
C {lab_pin.sym} 2380 -520 0 0 {name=l38 lab=en_hv}
C {lab_pin.sym} 2420 -520 0 1 {name=l39 lab=vin}
T {minimum logic} 2430 -510 0 0 0.12 0.12 {}
N 2020 -490 2020 -440 {lab=goodb}
N 2220 -490 2220 -440 {lab=goodb}
N 2420 -490 2420 -440 {lab=goodb}
N 2020 -440 2220 -440 {lab=goodb}
N 2220 -440 2420 -440 {lab=goodb}
N 2220 -440 2220 -330 {lab=goodb}
C {lab_pin.sym} 2020 -440 0 0 {name=l40 lab=goodb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=MNNAND1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 2220 -300 0 1 {name=l42 lab=vss}
T {long, as MPNAND1} 2230 -290 0 0 0.12 0.12 {}
N 2220 -270 2220 -230 {lab=stack1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MNNAND2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l43 lab=rdy}
C {lab_pin.sym} 2220 -200 0 1 {name=l44 lab=vss}
N 2220 -170 2220 -130 {lab=stack2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -100 0 0 {name=MNNAND3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l45 lab=en_hv}
C {lab_pin.sym} 2220 -100 0 1 {name=l46 lab=vss}
T {minimum logic} 2230 -90 0 0 0.12 0.12 {}
N 2220 -70 2220 600 {}
N 2420 -440 2560 -440 {lab=goodb}
N 2560 -440 2560 -520 {lab=goodb}
N 2560 -520 2580 -520 {lab=goodb}
N 2560 -440 2560 -300 {lab=goodb}
N 2560 -300 2580 -300 {lab=goodb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -520 0 0 {name=MPGOOD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -600 2620 -550 {}
C {lab_pin.sym} 2620 -520 0 1 {name=l47 lab=vin}
T {drives the tap switches} 2630 -510 0 0 0.12 0.12 {}
N 2620 -490 2620 -330 {lab=sel}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MNGOOD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l48 lab=sel}
C {lab_pin.sym} 2620 -300 0 1 {name=l49 lab=vss}
N 2620 -270 2620 600 {}

T {pgood = good and en, on vdd_lo} 2860 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -620 0 0 {name=MPLO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2920 -700 2920 -650 {}
C {lab_pin.sym} 2880 -620 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 2920 -620 0 1 {name=l51 lab=vdd_lo}
T {gate up to vin, VGS
within the L 0.5 rating} 2930 -610 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -620 0 0 {name=MPLO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 -700 3120 -650 {}
C {lab_pin.sym} 3080 -620 0 0 {name=l52 lab=en}
C {lab_pin.sym} 3120 -620 0 1 {name=l53 lab=vdd_lo}
N 2920 -590 2920 -540 {lab=pgoodb}
N 3120 -590 3120 -540 {lab=pgoodb}
N 2920 -540 3120 -540 {lab=pgoodb}
N 3120 -540 3120 -330 {lab=pgoodb}
C {lab_pin.sym} 2920 -540 0 0 {name=l54 lab=pgoodb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -300 0 0 {name=MNLO1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l55 lab=sel}
C {lab_pin.sym} 3120 -300 0 1 {name=l56 lab=vss}
T {double width for 1.08 V
on ss at -40 C} 3130 -290 0 0 0.12 0.12 {}
N 3120 -270 3120 -230 {lab=stacklo}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -200 0 0 {name=MNLO2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -200 0 0 {name=l57 lab=en}
C {lab_pin.sym} 3120 -200 0 1 {name=l58 lab=vss}
T {as MNLO1} 3130 -190 0 0 0.12 0.12 {}
N 3120 -170 3120 600 {}
N 3120 -540 3240 -540 {lab=pgoodb}
N 3240 -540 3240 -620 {lab=pgoodb}
N 3240 -620 3280 -620 {lab=pgoodb}
N 3240 -540 3240 -300 {lab=pgoodb}
N 3240 -300 3280 -300 {lab=pgoodb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -620 0 0 {name=MPPGOOD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -700 3320 -650 {}
C {lab_pin.sym} 3320 -620 0 1 {name=l59 lab=vdd_lo}
T {output drive} 3330 -610 0 0 0.12 0.12 {}
N 3320 -590 3320 -330 {lab=pgood}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -300 0 0 {name=MNPGOOD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l60 lab=pgood}
C {lab_pin.sym} 3320 -300 0 1 {name=l61 lab=vss}
N 3320 -270 3320 600 {}

T {wire loads} 3560 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CWICMP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l62 lab=icmp}
N 3600 30 3600 600 {}
T {icmp route from the bias} 3610 10 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=CWSEL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l63 lab=sel}
N 3700 30 3700 600 {}
T {sel route} 3710 10 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWPGOOD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l64 lab=pgood}
N 3800 30 3800 600 {}
T {pgood route} 3810 10 0 0 0.12 0.12 {}
C {lab_pin.sym} 600 -470 0 1 {name=l300 lab=pgr1}
C {lab_pin.sym} 600 -390 0 1 {name=l301 lab=pgr2}
C {lab_pin.sym} 600 -310 0 1 {name=l302 lab=pgr3}
C {lab_pin.sym} 600 -230 0 1 {name=l303 lab=pgr4}
C {lab_pin.sym} 600 -150 0 1 {name=l304 lab=pgr5}
C {lab_pin.sym} 2220 -270 0 1 {name=l305 lab=stack1}
C {lab_pin.sym} 2220 -170 0 1 {name=l306 lab=stack2}
C {lab_pin.sym} 3120 -270 0 1 {name=l307 lab=stacklo}
