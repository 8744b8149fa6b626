v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {patro_bias: constant-gm bias, start-up, rdy and enable level shifter} -300 -1000 0 0 0.5 0.5 {}
N -100 -700 7500 -700 {lab=vin}
N -100 700 7500 700 {lab=vss}
C {iopin.sym} -100 -700 0 1 {name=p0 lab=vin}
C {iopin.sym} -100 700 0 1 {name=p1 lab=vss}
C {iopin.sym} -260 -560 0 1 {name=p2 lab=vdd_lo}
C {ipin.sym} -260 -520 0 0 {name=p3 lab=en}
C {opin.sym} -200 -480 0 0 {name=p4 lab=en_hv}
C {opin.sym} -200 -440 0 0 {name=p5 lab=enb_hv}
C {opin.sym} -200 -400 0 0 {name=p6 lab=rdy}
C {opin.sym} -200 -360 0 0 {name=p7 lab=pbias}
C {opin.sym} -200 -320 0 0 {name=p8 lab=icmp}

T {beta multiplier, 2.5 uA a branch} -20 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=MPA l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -700 20 -650 {}
C {lab_pin.sym} 20 -620 0 1 {name=l1 lab=vin}
N -20 -620 -20 -560 {lab=pbias}
N -20 -560 20 -560 {lab=pbias}
N 20 -590 20 -420 {lab=pbias}
T {pbias reference unit,
copied by the amplifier} 30 -610 0 0 0.12 0.12 {}
N 20 -560 140 -560 {lab=pbias}
N 140 -560 140 -620 {lab=pbias}
N 140 -620 180 -620 {lab=pbias}
C {lab_pin.sym} 20 -420 0 0 {name=l2 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -620 0 0 {name=MPB l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -700 220 -650 {}
C {lab_pin.sym} 220 -620 0 1 {name=l3 lab=vin}
T {1:1 with MPA, 2.5 uA into MNB} 230 -610 0 0 0.12 0.12 {}
N 220 -590 220 -330 {lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 -300 180 -380 {lab=nbias}
N 180 -380 220 -380 {lab=nbias}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 -460 0 1 {name=l5 lab=nbias}
T {NMOS unit diode} 230 -280 0 0 0.12 0.12 {}
N 220 -270 220 700 {}
N 20 -420 420 -420 {lab=pbias}
N 420 -420 570 -420 {lab=pbias}
N 570 -420 720 -420 {lab=pbias}
N 720 -420 870 -420 {lab=pbias}
N 420 -420 420 -330 {lab=pbias}
N 570 -420 570 -330 {lab=pbias}
N 720 -420 720 -330 {lab=pbias}
N 870 -420 870 -330 {lab=pbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MNA1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 420 -300 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -300 0 0 {name=MNA2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -300 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 570 -300 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MNA3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 720 -300 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -300 0 0 {name=MNA4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -300 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 870 -300 0 1 {name=l13 lab=vss}
T {four units, 4:1 against MNB, 0.64 uA each} 400 -250 0 0 0.12 0.12 {}
N 420 -270 420 -200 {lab=rsrc}
N 570 -270 570 -200 {lab=rsrc}
N 720 -270 720 -200 {lab=rsrc}
N 870 -270 870 -200 {lab=rsrc}
N 420 -200 570 -200 {lab=rsrc}
N 570 -200 720 -200 {lab=rsrc}
N 720 -200 870 -200 {lab=rsrc}
N 870 -200 1000 -200 {lab=rsrc}
N 1000 -200 1000 -130 {lab=rsrc}
C {lab_pin.sym} 1000 -200 0 1 {name=l14 lab=rsrc}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R1 w=1e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 -70 1000 -30 {lab=rmid1}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=1e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 30 1000 70 {lab=rmid2}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R3 w=1e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 130 1000 170 {lab=rmid3}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R4 w=1e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 230 1000 700 {}
T {10.9 kOhm each, 43.6 kOhm
sets the 2.5 uA} 1010 -90 0 0 0.12 0.12 {}

T {rdy detector} 1160 -900 0 0 0.25 0.25 {}
T {One more unit on the degenerated source sinks I/4 once settled and relatively
more below the final current. Against a PMOS copy of about 0.3 I, det rises at
about 60% of the final bias when the bias moves slowly, and at 80% or more in a wake-up.} 1160 -880 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -620 0 0 {name=MPD l=13u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -700 1220 -650 {}
C {lab_pin.sym} 1180 -620 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1220 -620 0 1 {name=l16 lab=vin}
T {L 13 for about 0.3
of the pbias unit} 1230 -610 0 0 0.12 0.12 {}
N 1220 -590 1220 -450 {lab=det}
N 1220 -450 1220 -330 {lab=det}
C {lab_pin.sym} 1220 -450 0 0 {name=l17 lab=det}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MND l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1220 -300 0 1 {name=l19 lab=vss}
T {one more MNA unit,
I/4 once settled} 1230 -280 0 0 0.12 0.12 {}
N 1220 -270 1220 -200 {lab=rsrc}
N 1000 -200 1220 -200 {lab=rsrc}
N 1220 -450 1420 -450 {lab=det}
N 1420 -450 1420 -330 {lab=det}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MNDOFF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l20 lab=enb_hv}
C {lab_pin.sym} 1420 -300 0 1 {name=l21 lab=vss}
T {holds det low
in power-down} 1430 -280 0 0 0.12 0.12 {}
N 1420 -270 1420 700 {}

T {comparator sink, power-down} 1560 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MNC l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l22 lab=icmp}
C {lab_pin.sym} 1580 -300 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 1620 -300 0 1 {name=l24 lab=vss}
T {about 2 uA} 1630 -280 0 0 0.12 0.12 {}
N 1620 -270 1620 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -620 0 0 {name=MPOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -700 1620 -650 {}
C {lab_pin.sym} 1580 -620 0 0 {name=l25 lab=en_hv}
C {lab_pin.sym} 1620 -620 0 1 {name=l26 lab=vin}
C {lab_pin.sym} 1620 -590 0 1 {name=l27 lab=pbias}
T {ties pbias to vin
in power-down} 1630 -610 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=MNOFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l28 lab=nbias}
C {lab_pin.sym} 1780 -300 0 0 {name=l29 lab=enb_hv}
C {lab_pin.sym} 1820 -300 0 1 {name=l30 lab=vss}
T {holds nbias at vss
in power-down} 1830 -280 0 0 0.12 0.12 {}
N 1820 -270 1820 700 {}

T {start-up} 1960 -900 0 0 0.25 0.25 {}
T {While enabled and not yet ready, MPS2 sources about 2 uA into MNXD, and MNS mirrors four times that
out of pbias. MNSS takes it over as a copy of the bias current grows, so the pull-down fades out as the
bias nears its final value instead of overshooting. Once rdy is high every start-up branch is cut.} 1960 -880 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -620 0 0 {name=MPS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -700 2020 -650 {}
C {lab_pin.sym} 1980 -620 0 0 {name=l31 lab=enb_hv}
C {lab_pin.sym} 2020 -620 0 1 {name=l32 lab=vin}
T {enable switch} 2030 -610 0 0 0.12 0.12 {}
N 2020 -590 2020 -550 {lab=start_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -520 0 0 {name=MPS2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -520 0 0 {name=l33 lab=rdy}
C {lab_pin.sym} 2020 -520 0 1 {name=l34 lab=vin}
T {L 20 sets about 1.8 uA} 2030 -510 0 0 0.12 0.12 {}
N 2020 -490 2020 -330 {lab=start_x}
C {lab_pin.sym} 2020 -440 0 0 {name=l35 lab=start_x}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=MNXD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1980 -300 1980 -380 {lab=start_x}
N 1980 -380 2020 -380 {lab=start_x}
C {lab_pin.sym} 2020 -300 0 1 {name=l36 lab=vss}
T {unit diode,
takes MPS2's 1.8 uA} 2030 -280 0 0 0.12 0.12 {}
N 2020 -270 2020 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=MNS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 2180 -300 0 0 {name=l38 lab=start_x}
C {lab_pin.sym} 2220 -300 0 1 {name=l39 lab=vss}
T {start-up pull-down} 2230 -280 0 0 0.12 0.12 {}
N 2220 -270 2220 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MNXOFF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l40 lab=start_x}
C {lab_pin.sym} 2380 -300 0 0 {name=l41 lab=start_off}
C {lab_pin.sym} 2420 -300 0 1 {name=l42 lab=vss}
T {clamps start_x
once ready} 2430 -280 0 0 0.12 0.12 {}
N 2420 -270 2420 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -620 0 0 {name=MPKS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -700 2620 -650 {}
C {lab_pin.sym} 2580 -620 0 0 {name=l43 lab=rdy}
C {lab_pin.sym} 2620 -620 0 1 {name=l44 lab=vin}
T {wide switch, sense
copy stays near 1:1} 2630 -610 0 0 0.12 0.12 {}
N 2620 -590 2620 -550 {lab=sense_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -520 0 0 {name=MPK l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -520 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 2620 -520 0 1 {name=l46 lab=vin}
T {copy of the pbias unit} 2630 -510 0 0 0.12 0.12 {}
N 2620 -490 2620 -330 {lab=sense}
C {lab_pin.sym} 2620 -440 0 0 {name=l47 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MNKD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2580 -300 2580 -380 {lab=sense}
N 2580 -380 2620 -380 {lab=sense}
C {lab_pin.sym} 2620 -300 0 1 {name=l48 lab=vss}
T {unit diode for
the sense copy} 2630 -280 0 0 0.12 0.12 {}
N 2620 -270 2620 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -300 0 0 {name=MNSS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l49 lab=start_x}
C {lab_pin.sym} 2780 -300 0 0 {name=l50 lab=sense}
C {lab_pin.sym} 2820 -300 0 1 {name=l51 lab=vss}
T {1:1 of MNKD, MNS under
10% above 65% bias} 2830 -280 0 0 0.12 0.12 {}
N 2820 -270 2820 700 {}

T {start-up flag, keeps rdy low in the zero-current state where det can float high} 2960 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -620 0 0 {name=MPF1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 -700 3020 -650 {}
C {lab_pin.sym} 2980 -620 0 0 {name=l52 lab=enb_hv}
C {lab_pin.sym} 3020 -620 0 1 {name=l53 lab=vin}
T {as MPS1} 3030 -610 0 0 0.12 0.12 {}
N 3020 -590 3020 -550 {lab=flag_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -520 0 0 {name=MPF2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -520 0 0 {name=l54 lab=rdy}
C {lab_pin.sym} 3020 -520 0 1 {name=l55 lab=vin}
T {same 1.8 uA as MPS2} 3030 -510 0 0 0.12 0.12 {}
N 3020 -490 3020 -410 {lab=start_flag}
N 3020 -410 3020 -330 {lab=start_flag}
N 3020 -410 3220 -410 {lab=start_flag}
N 3220 -410 3220 -330 {lab=start_flag}
N 3220 -410 3380 -410 {lab=start_flag}
C {lab_pin.sym} 3020 -410 0 0 {name=l56 lab=start_flag}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=MNF l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 3020 -300 0 1 {name=l58 lab=vss}
T {x1.5 of MNKD, trips
near 48% bias} 3030 -280 0 0 0.12 0.12 {}
N 3020 -270 3020 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -300 0 0 {name=MNFOFF l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -300 0 0 {name=l59 lab=start_off}
C {lab_pin.sym} 3220 -300 0 1 {name=l60 lab=vss}
T {clamps the flag
once ready} 3230 -280 0 0 0.12 0.12 {}
N 3220 -270 3220 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -620 0 0 {name=MCSF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 -700 3220 -650 {}
C {lab_pin.sym} 3180 -620 0 0 {name=l145 lab=start_flag}
C {lab_pin.sym} 3220 -620 0 1 {name=l146 lab=vin}
C {lab_pin.sym} 3220 -590 0 1 {name=l147 lab=vin}
T {8 um2 gate, start_flag follows a slow
vin ramp until the bias conducts} 3230 -580 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -620 0 0 {name=MPX l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 -700 3420 -650 {}
C {lab_pin.sym} 3420 -620 0 1 {name=l61 lab=vin}
N 3380 -620 3380 -300 {lab=start_flag}
N 3420 -590 3420 -330 {lab=start_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -300 0 0 {name=MNX l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l62 lab=start_n}
C {lab_pin.sym} 3420 -300 0 1 {name=l63 lab=vss}
T {logic only} 3430 -280 0 0 0.12 0.12 {}
N 3420 -270 3420 700 {}

T {start_off: high in power-down and once ready} 3560 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -620 0 0 {name=MPO1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 -700 3620 -650 {}
C {lab_pin.sym} 3580 -620 0 0 {name=l64 lab=rdy_n}
C {lab_pin.sym} 3620 -620 0 1 {name=l65 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -620 0 0 {name=MPO2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 -700 3820 -650 {}
C {lab_pin.sym} 3780 -620 0 0 {name=l66 lab=en_hv}
C {lab_pin.sym} 3820 -620 0 1 {name=l67 lab=vin}
T {logic only} 3830 -610 0 0 0.12 0.12 {}
N 3620 -590 3620 -540 {lab=start_off}
N 3820 -590 3820 -540 {lab=start_off}
N 3620 -540 3820 -540 {lab=start_off}
N 3820 -540 3820 -330 {lab=start_off}
C {lab_pin.sym} 3620 -540 0 0 {name=l68 lab=start_off}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -300 0 0 {name=MNO1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 -300 0 0 {name=l69 lab=rdy_n}
C {lab_pin.sym} 3820 -300 0 1 {name=l70 lab=vss}
N 3820 -270 3820 -230 {lab=off_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -200 0 0 {name=MNO2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 -200 0 0 {name=l71 lab=en_hv}
C {lab_pin.sym} 3820 -200 0 1 {name=l72 lab=vss}
N 3820 -170 3820 700 {}

T {rdy: NAND of det, no start-up and en_hv, then a driver} 3960 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -620 0 0 {name=MPR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4020 -700 4020 -650 {}
C {lab_pin.sym} 3980 -620 0 0 {name=l73 lab=det}
C {lab_pin.sym} 4020 -620 0 1 {name=l74 lab=vin}
T {narrow, det threshold
1.18 V at tt} 4030 -610 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -620 0 0 {name=MPR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4220 -700 4220 -650 {}
C {lab_pin.sym} 4180 -620 0 0 {name=l75 lab=start_n}
C {lab_pin.sym} 4220 -620 0 1 {name=l76 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -620 0 0 {name=MPR3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4420 -700 4420 -650 {}
C {lab_pin.sym} 4380 -620 0 0 {name=l77 lab=en_hv}
C {lab_pin.sym} 4420 -620 0 1 {name=l78 lab=vin}
N 4020 -590 4020 -540 {lab=rdy_n}
N 4220 -590 4220 -540 {lab=rdy_n}
N 4420 -590 4420 -540 {lab=rdy_n}
N 4020 -540 4220 -540 {lab=rdy_n}
N 4220 -540 4420 -540 {lab=rdy_n}
N 4220 -540 4220 -330 {lab=rdy_n}
C {lab_pin.sym} 4020 -540 0 0 {name=l79 lab=rdy_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -300 0 0 {name=MNR1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l80 lab=det}
C {lab_pin.sym} 4220 -300 0 1 {name=l81 lab=vss}
N 4220 -270 4220 -230 {lab=rdy_mid1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -200 0 0 {name=MNR2 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -200 0 0 {name=l82 lab=start_n}
C {lab_pin.sym} 4220 -200 0 1 {name=l83 lab=vss}
T {wider in the
three-high stack} 4230 -180 0 0 0.12 0.12 {}
N 4220 -170 4220 -130 {lab=rdy_mid2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -100 0 0 {name=MNR3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -100 0 0 {name=l84 lab=en_hv}
C {lab_pin.sym} 4220 -100 0 1 {name=l85 lab=vss}
N 4220 -70 4220 700 {}
N 4420 -540 4540 -540 {lab=rdy_n}
N 4540 -540 4540 -620 {lab=rdy_n}
N 4540 -620 4580 -620 {lab=rdy_n}
N 4540 -540 4540 -300 {lab=rdy_n}
N 4540 -300 4580 -300 {lab=rdy_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -620 0 0 {name=MPR4 l=0.5u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4620 -700 4620 -650 {}
C {lab_pin.sym} 4620 -620 0 1 {name=l86 lab=vin}
T {rdy driver, rdy
reaches every block} 4630 -610 0 0 0.12 0.12 {}
N 4620 -590 4620 -330 {lab=rdy}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -300 0 0 {name=MNR4 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 1 {name=l87 lab=rdy}
C {lab_pin.sym} 4620 -300 0 1 {name=l88 lab=vss}
T {half of MPR4} 4630 -280 0 0 0.12 0.12 {}
N 4620 -270 4620 700 {}

T {en complement on vdd_lo, cross-coupled level shifter} 4860 -900 0 0 0.25 0.25 {}
T {The pull-downs see about 0.23 V of overdrive on ss at -40 C with vdd_lo at 1.08 V, so they are
over 30 times the latch PMOS in W/L. MPLA is the stronger side, so the latch comes up disabled with vin.
The MOS capacitors tie latch_a to vin and latch_b to vss, so that in a fast vin ramp the latch
resolves to the disabled state before the PMOS thresholds are reached.} 4860 -880 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -620 0 0 {name=MPLO l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -650 0 1 {name=l89 lab=vdd_lo}
C {lab_pin.sym} 4880 -620 0 0 {name=l90 lab=en}
C {lab_pin.sym} 4920 -620 0 1 {name=l91 lab=vdd_lo}
T {twice MNLO, on vdd_lo} 4930 -610 0 0 0.12 0.12 {}
N 4920 -590 4920 -330 {lab=enb_lo}
C {lab_pin.sym} 4920 -440 0 0 {name=l92 lab=enb_lo}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -300 0 0 {name=MNLO l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=l93 lab=en}
C {lab_pin.sym} 4920 -300 0 1 {name=l94 lab=vss}
T {logic on vdd_lo} 4930 -280 0 0 0.12 0.12 {}
N 4920 -270 4920 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -620 0 0 {name=MPLA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5120 -700 5120 -650 {}
C {lab_pin.sym} 5080 -620 0 0 {name=l95 lab=latch_b}
C {lab_pin.sym} 5120 -620 0 1 {name=l96 lab=vin}
T {stronger latch side,
powers up disabled} 5130 -610 0 0 0.12 0.12 {}
N 5120 -590 5120 -330 {lab=latch_a}
C {lab_pin.sym} 5120 -440 0 0 {name=l97 lab=latch_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -300 0 0 {name=MNLA l=0.6u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 -300 0 0 {name=l98 lab=en}
C {lab_pin.sym} 5120 -300 0 1 {name=l99 lab=vss}
T {33x MPLA in W/L,
switches at 1.08 V} 5130 -280 0 0 0.12 0.12 {}
N 5120 -270 5120 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -620 0 0 {name=MPLB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 -700 5320 -650 {}
C {lab_pin.sym} 5280 -620 0 0 {name=l100 lab=latch_a}
C {lab_pin.sym} 5320 -620 0 1 {name=l101 lab=vin}
T {weak side, half of MPLA} 5330 -610 0 0 0.12 0.12 {}
N 5320 -590 5320 -330 {lab=latch_b}
C {lab_pin.sym} 5320 -440 0 0 {name=l102 lab=latch_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -300 0 0 {name=MNLB l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 -300 0 0 {name=l103 lab=enb_lo}
C {lab_pin.sym} 5320 -300 0 1 {name=l104 lab=vss}
T {40x MPLB in W/L} 5330 -280 0 0 0.12 0.12 {}
N 5320 -270 5320 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -300 0 0 {name=MNLF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -330 0 1 {name=l105 lab=latch_b}
C {lab_pin.sym} 5480 -300 0 0 {name=l106 lab=lo_bad}
C {lab_pin.sym} 5520 -300 0 1 {name=l107 lab=vss}
T {reset while vdd_lo
is missing} 5530 -280 0 0 0.12 0.12 {}
N 5520 -270 5520 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -620 0 0 {name=MCLA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5720 -700 5720 -650 {}
C {lab_pin.sym} 5680 -620 0 0 {name=l108 lab=latch_a}
C {lab_pin.sym} 5720 -620 0 1 {name=l109 lab=vin}
C {lab_pin.sym} 5720 -590 0 1 {name=l110 lab=vin}
T {8 um2 gate, latch_a
follows a fast vin ramp} 5730 -580 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -300 0 0 {name=MCLB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 -300 0 0 {name=l111 lab=latch_b}
C {lab_pin.sym} 5720 -330 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 5720 -300 0 1 {name=l113 lab=vss}
T {8 um2 gate, holds latch_b
low in a vin ramp} 5730 -280 0 0 0.12 0.12 {}
N 5720 -270 5720 700 {}

T {vdd_lo detector} 5860 -900 0 0 0.25 0.25 {}
T {The pull-up gate sits on vdd_lo, so it carries about 0.2 uA while vdd_lo is present and several
times that once vdd_lo is gone. MPUH adds hysteresis, and the first inverter has a low threshold
so that lo_bad is asserted early in a vin ramp.} 5860 -880 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -620 0 0 {name=MPU1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5920 -700 5920 -650 {}
C {lab_pin.sym} 5880 -620 0 0 {name=l114 lab=vdd_lo}
C {lab_pin.sym} 5920 -620 0 1 {name=l115 lab=vin}
T {weak pull-up, 0.16 uA
with vdd_lo present} 5930 -610 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -620 0 0 {name=MPUH l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6120 -700 6120 -650 {}
C {lab_pin.sym} 6080 -620 0 0 {name=l116 lab=lo_ok}
C {lab_pin.sym} 6120 -620 0 1 {name=l117 lab=vin}
T {hysteresis, about
0.2 V on vdd_lo} 6130 -610 0 0 0.12 0.12 {}
N 5920 -590 5920 -540 {lab=lo_miss}
N 6120 -590 6120 -540 {lab=lo_miss}
N 5920 -540 6120 -540 {lab=lo_miss}
N 5920 -540 5920 -330 {lab=lo_miss}
C {lab_pin.sym} 5920 -540 0 0 {name=l118 lab=lo_miss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 -300 0 0 {name=MNU1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5880 -300 0 0 {name=l119 lab=vdd_lo}
C {lab_pin.sym} 5920 -300 0 1 {name=l120 lab=vss}
T {wins over MPU1 at
about 0.84 V of vdd_lo} 5930 -280 0 0 0.12 0.12 {}
N 5920 -270 5920 700 {}
N 6120 -540 6280 -540 {lab=lo_miss}
N 6280 -620 6280 -300 {lab=lo_miss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -620 0 0 {name=MPU2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6320 -700 6320 -650 {}
C {lab_pin.sym} 6320 -620 0 1 {name=l121 lab=vin}
T {long, threshold
0.87 V at tt} 6330 -610 0 0 0.12 0.12 {}
N 6320 -590 6320 -460 {lab=lo_ok}
N 6320 -460 6320 -330 {lab=lo_ok}
C {lab_pin.sym} 6320 -460 0 0 {name=l122 lab=lo_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -300 0 0 {name=MNU2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -300 0 1 {name=l123 lab=vss}
T {strong against MPU2
for the low threshold} 6330 -280 0 0 0.12 0.12 {}
N 6320 -270 6320 700 {}
N 6320 -460 6480 -460 {lab=lo_ok}
N 6480 -620 6480 -300 {lab=lo_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -620 0 0 {name=MPU3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6520 -700 6520 -650 {}
C {lab_pin.sym} 6520 -620 0 1 {name=l124 lab=vin}
T {logic only} 6530 -610 0 0 0.12 0.12 {}
N 6520 -590 6520 -330 {lab=lo_bad}
C {lab_pin.sym} 6520 -460 0 1 {name=l125 lab=lo_bad}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 -300 0 0 {name=MNU3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 -300 0 1 {name=l126 lab=vss}
N 6520 -270 6520 700 {}

T {en_hv = NOR(latch_a, lo_bad), enb_hv = NAND(latch_b, lo_ok)} 6660 -800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -620 0 0 {name=MPE1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6720 -700 6720 -650 {}
C {lab_pin.sym} 6680 -620 0 0 {name=l127 lab=lo_bad}
C {lab_pin.sym} 6720 -620 0 1 {name=l128 lab=vin}
T {series pair, en_hv
drives every block} 6730 -610 0 0 0.12 0.12 {}
N 6720 -590 6720 -550 {lab=en_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -520 0 0 {name=MPE2 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6680 -520 0 0 {name=l129 lab=latch_a}
C {lab_pin.sym} 6720 -520 0 1 {name=l130 lab=vin}
N 6720 -490 6720 -400 {lab=en_hv}
N 6720 -400 6720 -330 {lab=en_hv}
N 6720 -400 6920 -400 {lab=en_hv}
N 6920 -400 6920 -330 {lab=en_hv}
C {lab_pin.sym} 6920 -400 0 1 {name=l131 lab=en_hv}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 -300 0 0 {name=MNE1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6680 -300 0 0 {name=l132 lab=latch_a}
C {lab_pin.sym} 6720 -300 0 1 {name=l133 lab=vss}
T {NOR pull-downs} 6730 -280 0 0 0.12 0.12 {}
N 6720 -270 6720 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -300 0 0 {name=MNE2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 -300 0 0 {name=l134 lab=lo_bad}
C {lab_pin.sym} 6920 -300 0 1 {name=l135 lab=vss}
N 6920 -270 6920 700 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 -620 0 0 {name=MPB1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7120 -700 7120 -650 {}
C {lab_pin.sym} 7080 -620 0 0 {name=l136 lab=latch_b}
C {lab_pin.sym} 7120 -620 0 1 {name=l137 lab=vin}
T {NAND pull-ups, enb_hv
drives every block} 7130 -610 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -620 0 0 {name=MPB2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 7320 -700 7320 -650 {}
C {lab_pin.sym} 7280 -620 0 0 {name=l138 lab=lo_ok}
C {lab_pin.sym} 7320 -620 0 1 {name=l139 lab=vin}
N 7120 -590 7120 -540 {lab=enb_hv}
N 7320 -590 7320 -540 {lab=enb_hv}
N 7120 -540 7320 -540 {lab=enb_hv}
N 7320 -540 7320 -330 {lab=enb_hv}
C {lab_pin.sym} 7120 -540 0 0 {name=l140 lab=enb_hv}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -300 0 0 {name=MNB1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -300 0 0 {name=l141 lab=latch_b}
C {lab_pin.sym} 7320 -300 0 1 {name=l142 lab=vss}
T {series pair, as
wide as MPB1} 7330 -280 0 0 0.12 0.12 {}
N 7320 -270 7320 -230 {lab=enb_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -200 0 0 {name=MNB2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -200 0 0 {name=l143 lab=lo_ok}
C {lab_pin.sym} 7320 -200 0 1 {name=l144 lab=vss}
N 7320 -170 7320 700 {}
C {lab_pin.sym} 2020 -590 0 1 {name=l300 lab=start_mid}
C {lab_pin.sym} 2620 -590 0 1 {name=l301 lab=sense_mid}
C {lab_pin.sym} 3020 -590 0 1 {name=l302 lab=flag_mid}
C {lab_pin.sym} 3820 -270 0 1 {name=l303 lab=off_mid}
C {lab_pin.sym} 4220 -270 0 1 {name=l304 lab=rdy_mid1}
C {lab_pin.sym} 4220 -170 0 1 {name=l305 lab=rdy_mid2}
C {lab_pin.sym} 6720 -590 0 1 {name=l306 lab=en_mid}
C {lab_pin.sym} 7320 -270 0 1 {name=l307 lab=enb_mid}
C {lab_pin.sym} 1000 -70 0 1 {name=l320 lab=rmid1}
C {lab_pin.sym} 1000 30 0 1 {name=l321 lab=rmid2}
C {lab_pin.sym} 1000 130 0 1 {name=l322 lab=rmid3}
