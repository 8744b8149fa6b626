v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {patro_ea: class-AB Miller error amplifier} -300 -820 0 0 0.5 0.5 {}
T {Stage 1 (PMOS pair into the M3/M4 mirror) drives V1. The 1/5 replicas M1R and M2R copy the pair's steering into
the adaptive loads MXD/MR and MXU/MRU, which pull vg down through MON and up through MUN and the M6/M7 mirror.
The tail follows the load through the sense copies MS and MBS in the pass array. Until rdy, V1 is held near
M5's operating point, vg is held at vin, and the soft-start ramp leads the pair from fb.} -300 -770 0 0 0.2 0.2 {}
N -100 -600 6200 -600 {lab=vin}
N -100 600 6200 600 {lab=vss}
C {iopin.sym} -100 -600 0 1 {name=p0 lab=vin}
C {iopin.sym} -100 600 0 1 {name=p1 lab=vss}
C {ipin.sym} -260 -420 0 0 {name=p2 lab=inp}
C {ipin.sym} -260 -380 0 0 {name=p3 lab=inn}
C {iopin.sym} -260 -340 0 1 {name=p4 lab=vg}
C {iopin.sym} -260 -300 0 1 {name=p5 lab=vcm}
C {ipin.sym} -260 -260 0 0 {name=p6 lab=pbias}
C {ipin.sym} -260 -220 0 0 {name=p7 lab=en_hv}
C {ipin.sym} -260 -180 0 0 {name=p8 lab=enb_hv}
C {ipin.sym} -260 -140 0 0 {name=p9 lab=rdy}

T {tail and load sense} -20 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MT l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -600 20 -550 {}
C {lab_pin.sym} -20 -520 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 20 -520 0 1 {name=l2 lab=vin}
T {0.5 uA fixed,
keeps gm1 low at 0.1 mA} 30 -510 0 0 0.12 0.12 {}
N 20 -490 20 -250 {lab=tail}
C {sg13g2_pr/rppd.sym} 240 -540 0 0 {name=RS w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 240 -600 240 -570 {}
T {1 kOhm, tail about 25 uA at 1 mA} 250 -560 0 0 0.12 0.12 {}
N 240 -510 240 -490 {lab=ms}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -460 0 0 {name=MS l=0.5u w=55.2u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -460 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 240 -460 0 1 {name=l4 lab=vin}
T {sense, 1/25 of the pass, in its array} 250 -480 0 0 0.12 0.12 {}
N 240 -430 240 -410 {lab=sd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -380 0 0 {name=MSC l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -380 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 240 -380 0 1 {name=l6 lab=vin}
T {caps the sense near 60 uA,
pair saturated at 10 mA on ff_hot} 250 -400 0 0 0.12 0.12 {}
N 240 -350 240 -330 {lab=sc}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MSE l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l7 lab=enb_hv}
C {lab_pin.sym} 240 -300 0 1 {name=l8 lab=vin}
T {cuts the sense in power-down} 250 -320 0 0 0.12 0.12 {}
N 240 -270 240 -250 {lab=tail}
N 20 -250 240 -250 {lab=tail}
N 240 -250 480 -250 {lab=tail}

T {input pair, inn = fb on the diode side} 420 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -220 0 0 {name=M1 l=2u w=96u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -220 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 480 -220 0 1 {name=l10 lab=tail}
T {weak inversion up to the
tail ceiling, gm1 follows the load} 490 -240 0 0 0.12 0.12 {}
N 480 -250 680 -250 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -220 0 0 {name=M2 l=2u w=96u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -220 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 680 -220 0 1 {name=l12 lab=tail}
T {matches M1} 690 -240 0 0 0.12 0.12 {}
N 680 -250 880 -250 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -220 0 0 {name=M2B l=2u w=96u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -220 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 880 -220 0 1 {name=l14 lab=tail}
T {soft start, the lower
of vref and ramp leads} 890 -240 0 0 0.12 0.12 {}
N 680 -190 880 -190 {lab=n1}
C {lab_pin.sym} 880 -190 0 1 {name=l15 lab=n1}
N 480 -190 480 -90 {lab=d3}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -60 0 0 {name=M3 l=6u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -60 440 -130 {lab=d3}
N 440 -130 480 -130 {lab=d3}
C {lab_pin.sym} 480 -60 0 1 {name=l16 lab=vss}
T {low VGS at 30 uA, keeps
M1 saturated with fb at 0.6 V} 490 -40 0 0 0.12 0.12 {}
N 480 -30 480 600 {}
N 480 -130 600 -130 {lab=d3}
N 600 -130 600 -60 {lab=d3}
N 600 -60 640 -60 {lab=d3}
N 680 -190 680 -90 {lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -60 0 0 {name=M4 l=6u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -60 0 1 {name=l17 lab=vss}
T {matches M3} 690 -40 0 0 0.12 0.12 {}
N 680 -30 680 600 {}

T {current-replicating branch and adaptive load} 1020 -320 0 0 0.25 0.25 {}
N 880 -250 1080 -250 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -220 0 0 {name=M1R l=2u w=19.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -220 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1080 -220 0 1 {name=l19 lab=tail}
T {1/5 copy of M1} 1090 -240 0 0 0.12 0.12 {}
N 1080 -190 1080 -90 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -60 0 0 {name=MXD l=0.6u w=21.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -60 1040 -130 {lab=x}
N 1040 -130 1080 -130 {lab=x}
C {lab_pin.sym} 1080 -60 0 1 {name=l20 lab=vss}
T {MON at half of this} 1090 -40 0 0 0.12 0.12 {}
N 1080 -30 1080 70 {lab=sr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=MR l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l21 lab=vbr}
C {lab_pin.sym} 1080 100 0 1 {name=l22 lab=vss}
T {saturates near 2x the
quiescent replica current} 1090 120 0 0 0.12 0.12 {}
N 1080 130 1080 600 {}
N 1080 -130 1200 -130 {lab=x}
N 1200 -130 1200 100 {lab=x}
N 1200 100 1240 100 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=MON l=0.6u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l23 lab=vg}
C {lab_pin.sym} 1280 100 0 1 {name=l24 lab=vss}
T {pull-down, wide
for a fast gate edge} 1290 120 0 0 0.12 0.12 {}
N 1280 130 1280 600 {}
N 1080 -250 1480 -250 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -220 0 0 {name=M2R l=2u w=19.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -220 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1480 -220 0 1 {name=l26 lab=tail}
T {1/5 copy of M2} 1490 -240 0 0 0.12 0.12 {}
N 1480 -250 1680 -250 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -220 0 0 {name=M2RB l=2u w=19.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -220 0 0 {name=l27 lab=ramp}
C {lab_pin.sym} 1680 -220 0 1 {name=l28 lab=tail}
T {soft-start copy of M2R} 1690 -240 0 0 0.12 0.12 {}
N 1480 -190 1680 -190 {lab=xu}
N 1480 -190 1480 -90 {lab=xu}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -60 0 0 {name=MXU l=0.6u w=21.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 -60 1440 -130 {lab=xu}
N 1440 -130 1480 -130 {lab=xu}
C {lab_pin.sym} 1480 -60 0 1 {name=l29 lab=vss}
T {same as MXD} 1490 -40 0 0 0.12 0.12 {}
N 1480 -30 1480 70 {lab=su}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 100 0 0 {name=MRU l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 100 0 0 {name=l30 lab=vbr}
C {lab_pin.sym} 1480 100 0 1 {name=l31 lab=vss}
T {same as MR} 1490 120 0 0 0.12 0.12 {}
N 1480 130 1480 600 {}
N 1480 -130 1600 -130 {lab=xu}
N 1600 -130 1600 100 {lab=xu}
N 1600 100 1640 100 {lab=xu}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 100 0 0 {name=MUN l=0.6u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l32 lab=pu}
C {lab_pin.sym} 1680 100 0 1 {name=l33 lab=vss}
T {same device as MON, so up
and down replicas cancel} 1690 120 0 0 0.12 0.12 {}
N 1680 130 1680 600 {}

T {triode-edge bias that follows the tail} 1820 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -520 0 0 {name=MBP l=8u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 -600 1880 -550 {}
C {lab_pin.sym} 1840 -520 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1880 -520 0 1 {name=l35 lab=vin}
T {0.25 uA, half
the fixed tail} 1890 -510 0 0 0.12 0.12 {}
N 1880 -490 1880 -300 {lab=vbr}
C {sg13g2_pr/rppd.sym} 2080 -540 0 0 {name=RBS w=1e-6 l=7.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value="expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 2080 -600 2080 -570 {}
T {2 kOhm, twice RS} 2090 -560 0 0 0.12 0.12 {}
N 2080 -510 2080 -490 {lab=mbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -460 0 0 {name=MBS l=0.5u w=27.6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -460 0 0 {name=l36 lab=vg}
C {lab_pin.sym} 2080 -460 0 1 {name=l37 lab=vin}
T {half the sense device} 2090 -480 0 0 0.12 0.12 {}
N 2080 -430 2080 -410 {lab=bc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -380 0 0 {name=MBC l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -380 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 2080 -380 0 1 {name=l39 lab=vin}
T {half of MSC, so MR
follows the capped tail} 2090 -400 0 0 0.12 0.12 {}
N 2080 -350 2080 -300 {lab=vbr}
N 1880 -300 2080 -300 {lab=vbr}
C {lab_pin.sym} 2080 -300 0 1 {name=l40 lab=vbr}
N 1880 -300 1880 -230 {lab=vbr}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -200 0 0 {name=MB l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 -200 1840 -260 {lab=vbr}
N 1840 -260 1880 -260 {lab=vbr}
C {lab_pin.sym} 1880 -200 0 1 {name=l41 lab=vss}
T {MR at 2/5 of this
at the same VGS} 1890 -180 0 0 0.12 0.12 {}
N 1880 -170 1880 600 {}

T {V1 transconductor: M5 against MQ on a tail that follows the load} 2260 -700 0 0 0.25 0.25 {}
T {The tail enters the pull-up (M5) and the pull-down (MQ) alike,
so vg's balance does not depend on it and gm5 still grows with the load.} 2260 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -520 0 0 {name=MVP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 -600 2320 -550 {}
C {lab_pin.sym} 2280 -520 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 2320 -520 0 1 {name=l43 lab=vin}
T {one pbias unit, 2.5 uA} 2330 -510 0 0 0.12 0.12 {}
N 2320 -490 2320 -230 {lab=vr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MVR l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 -200 2280 -260 {lab=vr}
N 2280 -260 2320 -260 {lab=vr}
C {lab_pin.sym} 2320 -230 0 1 {name=l44 lab=vr}
C {lab_pin.sym} 2320 -200 0 1 {name=l45 lab=vss}
T {balance level of V1, near 1 V} 2330 -180 0 0 0.12 0.12 {}
N 2320 -170 2320 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -520 0 0 {name=M6 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -600 2520 -550 {}
C {lab_pin.sym} 2520 -520 0 1 {name=l46 lab=vin}
T {wide, keeps pu high enough
for M5 and MUN at 10 mA} 2530 -510 0 0 0.12 0.12 {}
N 2480 -520 2480 -440 {lab=pu}
N 2480 -440 2520 -440 {lab=pu}
N 2520 -490 2520 70 {lab=pu}
N 2520 -440 2600 -440 {lab=pu}
N 2600 -440 2600 -520 {lab=pu}
N 2600 -520 2680 -520 {lab=pu}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -520 0 0 {name=M7 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 -600 2720 -550 {}
C {lab_pin.sym} 2720 -520 0 1 {name=l47 lab=vin}
T {1:1} 2730 -510 0 0 0.12 0.12 {}
C {lab_pin.sym} 2720 -490 0 1 {name=l48 lab=vg}
N 2720 -490 2720 70 {lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=M5 l=1u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 100 0 0 {name=l49 lab=v1}
C {lab_pin.sym} 2520 100 0 1 {name=l50 lab=vss}
T {weak inversion up to 10 mA, t5
stays above M5T's saturation} 2530 120 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MQ l=1u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 100 0 0 {name=l51 lab=vr}
C {lab_pin.sym} 2720 100 0 1 {name=l52 lab=vss}
T {matches M5} 2730 120 0 0 0.12 0.12 {}
N 2520 130 2520 230 {lab=t5}
N 2720 130 2720 230 {lab=t5}
N 2520 230 2720 230 {lab=t5}
N 2520 230 2520 270 {lab=t5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M5T l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l53 lab=q5}
C {lab_pin.sym} 2520 300 0 1 {name=l54 lab=vss}
T {tail of M5 and MQ} 2530 320 0 0 0.12 0.12 {}
N 2520 330 2520 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -520 0 0 {name=MQP l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2920 -600 2920 -550 {}
C {lab_pin.sym} 2880 -520 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 2920 -520 0 1 {name=l56 lab=vin}
T {1 uA fixed, low gm5
damps the light-load ring} 2930 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -520 0 0 {name=MQS l=0.5u w=6.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 -600 3120 -550 {}
C {lab_pin.sym} 3080 -520 0 0 {name=l57 lab=vg}
C {lab_pin.sym} 3120 -520 0 1 {name=l58 lab=vin}
T {1/200 of the pass, in its array,
50 uA more at 10 mA} 3130 -510 0 0 0.12 0.12 {}
N 2920 -490 2920 -400 {lab=q5}
N 3120 -490 3120 -400 {lab=q5}
N 2920 -400 3120 -400 {lab=q5}
C {lab_pin.sym} 3120 -400 0 1 {name=l59 lab=q5}
N 2920 -400 2920 -230 {lab=q5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -200 0 0 {name=MQN l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2880 -200 2880 -300 {lab=q5}
N 2880 -300 2920 -300 {lab=q5}
C {lab_pin.sym} 2920 -200 0 1 {name=l60 lab=vss}
T {diode for M5T, 1:1} 2930 -180 0 0 0.12 0.12 {}
N 2920 -170 2920 600 {}

T {stage 1 joins V1 at rdy; V1 held at M5's operating point until then} 3260 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MSW l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l61 lab=n1}
C {lab_pin.sym} 3280 100 0 0 {name=l62 lab=rdy}
C {lab_pin.sym} 3320 100 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3320 130 0 1 {name=l64 lab=v1}
T {series switch, a few kOhm
against MOhm} 3330 150 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -520 0 0 {name=MHS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3520 -600 3520 -550 {}
C {lab_pin.sym} 3480 -520 0 0 {name=l65 lab=rdy}
C {lab_pin.sym} 3520 -520 0 1 {name=l66 lab=vin}
T {hold branch off after rdy} 3530 -510 0 0 0.12 0.12 {}
N 3520 -490 3520 -470 {lab=hs}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -440 0 0 {name=MHP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -440 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 3520 -440 0 1 {name=l68 lab=vin}
T {one pbias unit, 2.5 uA} 3530 -430 0 0 0.12 0.12 {}
N 3520 -410 3520 -330 {lab=hg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -300 0 0 {name=MFD l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3480 -300 3480 -360 {lab=hg}
N 3480 -360 3520 -360 {lab=hg}
C {lab_pin.sym} 3520 -300 0 1 {name=l69 lab=vss}
T {same as MF, cancels its VGS} 3530 -290 0 0 0.12 0.12 {}
N 3520 -270 3520 -230 {lab=hn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=MHN l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3480 -200 3480 -250 {lab=hn}
N 3480 -250 3520 -250 {lab=hn}
C {lab_pin.sym} 3520 -200 0 1 {name=l70 lab=vss}
T {same as MVR, so V1 starts at
the balance of M5 and MQ} 3530 -180 0 0 0.12 0.12 {}
N 3520 -170 3520 600 {}
N 3520 -390 3640 -390 {lab=hg}
N 3640 -390 3640 -300 {lab=hg}
N 3640 -300 3680 -300 {lab=hg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -300 0 0 {name=MF l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3720 -600 3720 -330 {}
C {lab_pin.sym} 3720 -300 0 1 {name=l71 lab=vss}
T {sources 50 uA into
V1 and Cm when low} 3730 -290 0 0 0.12 0.12 {}
N 3720 -270 3720 -230 {lab=hf}
N 3520 -250 3620 -250 {lab=hn}
N 3620 -250 3620 -200 {lab=hn}
N 3620 -200 3680 -200 {lab=hn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -200 0 0 {name=MHN2 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -200 0 1 {name=l72 lab=vss}
T {2.5 uA sink, so MF
sits at MFD's VGS} 3730 -180 0 0 0.12 0.12 {}
N 3720 -170 3720 600 {}
N 3720 -250 3800 -250 {lab=hf}
N 3800 -250 3800 -140 {lab=hf}
N 3800 -140 3920 -140 {lab=hf}
N 3920 -140 3920 -170 {lab=hf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -200 0 0 {name=MHG l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 1 {name=l73 lab=v1}
C {lab_pin.sym} 3880 -200 0 0 {name=l74 lab=rdyb}
C {lab_pin.sym} 3920 -200 0 1 {name=l75 lab=vss}
T {switch, passes 50 uA
with little drop} 3930 -290 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -520 0 0 {name=MIP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4120 -600 4120 -550 {}
C {lab_pin.sym} 4080 -520 0 0 {name=l76 lab=rdy}
C {lab_pin.sym} 4120 -520 0 1 {name=l77 lab=vin}
T {inverter for two
switch gates} 4130 -510 0 0 0.12 0.12 {}
N 4080 -520 4080 -400 {lab=rdy}
N 4120 -490 4120 -430 {lab=rdyb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -400 0 0 {name=MIN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -430 0 1 {name=l78 lab=rdyb}
C {lab_pin.sym} 4120 -400 0 1 {name=l79 lab=vss}
T {minimum hv length} 4130 -380 0 0 0.12 0.12 {}
N 4120 -370 4120 600 {}

T {soft-start ramp, 1.25 V/us from rdy} 4260 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -520 0 0 {name=MRP l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4320 -600 4320 -550 {}
C {lab_pin.sym} 4280 -520 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 4320 -520 0 1 {name=l81 lab=vin}
T {1 uA} 4330 -510 0 0 0.12 0.12 {}
N 4320 -490 4320 -330 {lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 4320 -300 0 0 {name=CR model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
T {0.8 pF, still rising when the
pass first carries the load} 4330 -290 0 0 0.12 0.12 {}
N 4320 -270 4320 600 {}
N 4320 -460 4520 -460 {lab=ramp}
N 4520 -460 4520 -430 {lab=ramp}
C {lab_pin.sym} 4520 -460 0 1 {name=l82 lab=ramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -400 0 0 {name=MRN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -400 0 0 {name=l83 lab=rdyb}
C {lab_pin.sym} 4520 -400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 4520 -370 0 1 {name=l85 lab=inn}
T {ramp starts from fb, so the
pair starts near balance} 4530 -360 0 0 0.12 0.12 {}

T {start-up kick: pulls vg down while the pass carries under about 20 uA} 4660 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -520 0 0 {name=MKP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4720 -600 4720 -550 {}
C {lab_pin.sym} 4680 -520 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 4720 -520 0 1 {name=l87 lab=vin}
T {2.5 uA, charges MK's gate in 150 ns} 4730 -510 0 0 0.12 0.12 {}
N 4720 -490 4720 -300 {lab=kick}
N 4720 -300 4720 -230 {lab=kick}
N 4720 -300 4880 -300 {lab=kick}
N 4880 -300 4880 -230 {lab=kick}
C {lab_pin.sym} 4720 -300 0 0 {name=l88 lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -200 0 0 {name=MKD l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4680 -200 4680 -260 {lab=kick}
N 4680 -260 4720 -260 {lab=kick}
C {lab_pin.sym} 4720 -200 0 1 {name=l89 lab=vss}
T {diode for MK, 1/80 of it} 4730 -160 0 0 0.12 0.12 {}
N 4720 -170 4720 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -200 0 1 {name=MKN2 l=2u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 -200 0 0 {name=l90 lab=vss}
T {x25, kick off above 20 uA,
well under the 0.1 mA load} 4900 -120 0 0 0.12 0.12 {}
N 4880 -170 4880 600 {}
N 4920 -200 5000 -200 {lab=ks}
N 5000 -200 5000 -280 {lab=ks}
N 5000 -280 5080 -280 {lab=ks}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -520 0 0 {name=MKS l=0.5u w=6.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5120 -600 5120 -550 {}
C {lab_pin.sym} 5080 -520 0 0 {name=l91 lab=vg}
C {lab_pin.sym} 5120 -520 0 1 {name=l92 lab=vin}
T {1/200 of the pass, in its array} 5130 -510 0 0 0.12 0.12 {}
N 5120 -490 5120 -230 {lab=ks}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -200 0 0 {name=MKN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5080 -200 5080 -280 {lab=ks}
N 5080 -280 5120 -280 {lab=ks}
C {lab_pin.sym} 5120 -200 0 1 {name=l93 lab=vss}
T {diode for MKN2, L 2 to match it} 5130 -180 0 0 0.12 0.12 {}
N 5120 -170 5120 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 100 0 0 {name=MK l=0.6u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 100 0 0 {name=l94 lab=kick}
C {lab_pin.sym} 5320 70 0 1 {name=l95 lab=vg}
C {lab_pin.sym} 5320 100 0 1 {name=l96 lab=vss}
T {x80, about 200 uA
into the pass gate} 5330 120 0 0 0.12 0.12 {}
N 5320 130 5320 600 {}

T {gate hold, output discharge, compensation} 5460 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -520 0 0 {name=MHV l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5520 -600 5520 -550 {}
C {lab_pin.sym} 5480 -520 0 0 {name=l97 lab=rdy}
C {lab_pin.sym} 5520 -520 0 1 {name=l98 lab=vin}
C {lab_pin.sym} 5520 -490 0 1 {name=l99 lab=vg}
T {holds the pass off against
the kick until rdy} 5530 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -200 0 0 {name=MPD l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -230 0 1 {name=l100 lab=vcm}
C {lab_pin.sym} 5680 -200 0 0 {name=l101 lab=enb_hv}
C {lab_pin.sym} 5720 -200 0 1 {name=l102 lab=vss}
T {a few uA, far above 8.5 nA of
pass leakage on ff, 105 C} 5730 -180 0 0 0.12 0.12 {}
N 5720 -170 5720 600 {}
C {sg13g2_pr/cap_cmim.sym} 5900 -300 0 0 {name=CM model=cap_cmim w=28.26e-6 l=28.26e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 5900 -330 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 5900 -270 0 1 {name=l104 lab=v1}
T {outer Miller, 6 pF in five units; more slows
the last 2% of the wake-up} 5910 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 6100 -300 0 0 {name=CF model=cap_cmim w=27.06e-6 l=27.06e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 6100 -330 0 1 {name=l105 lab=vcm}
C {lab_pin.sym} 6100 -270 0 1 {name=l106 lab=vg}
T {inner Miller, 5.5 pF in five units, damps the vg
and vout pair at 0.1 mA and 3 mA} 6110 -250 0 0 0.12 0.12 {}

C {lab_pin.sym} 20 -250 0 1 {name=l200 lab=tail}
C {lab_pin.sym} 240 -510 0 1 {name=l201 lab=ms}
C {lab_pin.sym} 240 -430 0 1 {name=l202 lab=sd}
C {lab_pin.sym} 240 -350 0 1 {name=l203 lab=sc}
C {lab_pin.sym} 480 -90 0 1 {name=l204 lab=d3}
C {lab_pin.sym} 1080 -90 0 1 {name=l205 lab=x}
C {lab_pin.sym} 1080 70 0 1 {name=l206 lab=sr}
C {lab_pin.sym} 1480 -90 0 1 {name=l207 lab=xu}
C {lab_pin.sym} 1480 70 0 1 {name=l208 lab=su}
C {lab_pin.sym} 2080 -510 0 1 {name=l209 lab=mbs}
C {lab_pin.sym} 2080 -430 0 1 {name=l210 lab=bc}
C {lab_pin.sym} 2520 -490 0 1 {name=l211 lab=pu}
C {lab_pin.sym} 2720 230 0 1 {name=l212 lab=t5}
C {lab_pin.sym} 3520 -490 0 1 {name=l213 lab=hs}
C {lab_pin.sym} 3520 -410 0 1 {name=l214 lab=hg}
C {lab_pin.sym} 3520 -230 0 1 {name=l215 lab=hn}
C {lab_pin.sym} 3720 -230 0 1 {name=l216 lab=hf}
C {lab_pin.sym} 5120 -230 0 1 {name=l217 lab=ks}
